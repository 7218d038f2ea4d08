"""Write the drawn core's extracted netlist for simulation: Magic's merged extraction with each MOS's
parallel fingers as one multi-finger device of the kit (make layout; signoff reads it through the
[[cell]] key extracted).

Usage: python3 layout/fingers.py build/layout/bmx_core.merged.spice netlist/bmx_core.spice build/layout/bmx_core.ext.spice

Magic's 'ext2spice merge aggressive' gives k parallel fingers of width w as one line with M=k. The kit's
mismatch model draws once per instance and scales with the instance's W*L, so M=k would give the whole
device one finger's mismatch (sqrt(k) too much). Each such line becomes w=k*w, ng=k, as the schematic
draws it; its junction areas and perimeters are dropped, so the kit computes them from W and ng as it
does for the schematic (Magic's merged line carries one finger's values, not the device's). Every
capacitor line (the wiring) stays as extracted. The subcircuit gets the schematic's port order; the
nets that Magic made ports of because the layout labels them (G, TAIL) become inner nets.
Magic's names with '/' or '#' become '_'. Capacitors to pieces that no device or port touches (floating
for DC) and capacitors of 0 fF are left out, their count and sum written in the output's header. Any line it does not understand stops it (exit 1).
"""
import re
import sys

DROP = re.compile(r"\s(ad|as|pd|ps)=\S+", re.I)
# Magic names unlabelled pieces like rl_n0/a_n200_n384#: '/' and '#' become '_' for ngspice
ODD = re.compile(r"[/#]")


def ports_of(path, cell):
    with open(path) as f:
        for line in f:
            tok = line.split()
            if len(tok) > 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
                return tok[2:]
    sys.exit(f"fingers: no .subckt {cell} in {path}")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    src, schematic, out = sys.argv[1:]
    lines = open(src).read().splitlines()
    body, cell, n_mos = [], None, 0
    for line in lines:
        tok = line.split()
        if not tok or line.startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            cell = tok[1]
            continue
        if tok[0].lower() == ".ends":
            break
        if cell is None:
            sys.exit(f"fingers: '{line}' before any .subckt in {src}")
        line = " ".join([tok[0]] + [ODD.sub("_", t) for t in tok[1:]])
        tok = line.split()
        if tok[0][0] in "Cc":
            body.append(line)
        elif tok[0][0] in "Xx" and "sg13_lv_nmos" in tok:
            m = re.search(r"\bM=(\d+)", line)
            w = re.search(r"\bw=([\d.]+)u", line)
            if not w:
                sys.exit(f"fingers: no w= in '{line}'")
            k = int(m.group(1)) if m else 1
            new = DROP.sub("", re.sub(r"\s*\bM=\d+", "", line))
            new = re.sub(r"\bw=[\d.]+u", f"w={k * float(w.group(1)):g}u ng={k}", new)
            body.append(new)
            n_mos += 1
        elif tok[0][0] in "Xx" and ("rppd" in tok or "cap_cmim" in tok):
            body.append(line)
        else:
            sys.exit(f"fingers: a line it does not understand: '{line}'")
    if cell is None or n_mos == 0:
        sys.exit(f"fingers: no subcircuit with MOS devices in {src}")
    ports = ports_of(schematic, cell)
    # Magic's unlabelled pieces that no device or port touches (the rppd cells' inner poly and diffusion):
    # they reach other nets only through capacitors, so a simulator finds no DC path to them (a singular
    # matrix). Their capacitors are left out, and their sum said; so are capacitors of 0 fF.
    touched = set(ports)
    for b in body:
        tok = b.split()
        if tok[0][0] in "Xx":
            touched.update(t for t in tok[1:] if "=" not in t)
    kept, dropped_ff, dropped_n = [], 0.0, 0
    for b in body:
        tok = b.split()
        if tok[0][0] in "Cc":
            value = tok[3]
            ff = 0.0 if value == "0" else float(value[:-1]) if value.endswith("f") else 1e15 * float(value)
            if ff == 0.0 or any(n not in touched and n != "0" for n in tok[1:3]):
                dropped_ff += ff
                dropped_n += 1
                continue
        kept.append(b)
    body = kept
    with open(out, "w") as f:
        f.write(f"* {cell}: the drawn core extracted by Magic (layout/extract.tcl), each MOS's parallel fingers as one\n"
                f"* multi-finger device (layout/fingers.py); generated, not committed\n"
                f"* left out: {dropped_n} capacitors of 0 fF or to pieces that no device or port touches, "
                f"{dropped_ff:.2f} fF in all\n")
        f.write(f".subckt {cell} {' '.join(ports)}\n" + "\n".join(body) + f"\n.ends {cell}\n")
    print(f"fingers: {n_mos} MOS devices, {sum(1 for b in body if b[0] in 'Cc')} wiring capacitors "
          f"({dropped_n} left out, {dropped_ff:.2f} fF) -> {out}")


if __name__ == "__main__":
    main()
