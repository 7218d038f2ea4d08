"""A drawn block's extraction for simulation: fingers merged, devices under their schematic names."""

import os
import re
import sys


USAGE = "usage: python3 layout/fingers.py MERGED.spice SCHEMATIC.spice OUT.ext.spice"
# Magic names unlabelled pieces like rl_n0/a_n200_n384#: '/' and '#' become '_' for ngspice
ODD = re.compile(r"[/#]")
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
RESISTORS = {"rppd", "rsil", "rhigh"}       # ends, then the body
CAPACITORS = {"cap_cmim"}                   # two plates
WELLS = {"isolbox"}                         # isolated p-well: Magic extracts no device for it (carried over)
DROP = {"ad", "as", "pd", "ps"}             # junction areas: the kit computes them from W and ng


class Stop(Exception):
    """A netlist that fingers cannot name: every reason is printed, and it exits 1."""


def kind(model):
    m = model.lower()
    if MOS.match(m):
        return "mos"
    if m in RESISTORS:
        return "res"
    if m in CAPACITORS:
        return "cap"
    return None


def logical_lines(path):
    """The lines of a SPICE file with '+' continuations joined and comments left out."""
    try:
        raw = open(path).read().splitlines()
    except OSError as error:
        raise Stop(f"cannot read {path}: {error}")
    lines = []
    for line in raw:
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def split_instance(line):
    """An X line as (name, nets, model, params): the model is the last token that is not key=value."""
    tok = line.split()
    i = max((j for j, t in enumerate(tok) if "=" not in t), default=0)
    if i < 2:
        raise Stop(f"no nets or no model in '{line}'")
    params = []
    for t in tok[i + 1:]:
        key, _, value = t.partition("=")
        params.append((key, value))
    return tok[0], tok[1:i], tok[i], params


# ---------------------------------------------------------------- schematic
def read_schematic(path, subckts=None, seen=None):
    """Every .subckt in path and the files it includes (relative to the including file): name -> (ports, lines)."""
    subckts = {} if subckts is None else subckts
    seen = set() if seen is None else seen
    path = os.path.normpath(path)
    if path in seen:
        return subckts
    seen.add(path)
    cell = None
    for line in logical_lines(path):
        tok = line.split()
        head = tok[0].lower()
        if head in (".include", ".inc"):
            if len(tok) != 2:
                raise Stop(f"{path}: '{line}'")
            read_schematic(os.path.join(os.path.dirname(path), tok[1].strip("'\"")), subckts, seen)
        elif head == ".subckt":
            if cell is not None:
                raise Stop(f"{path}: .subckt {tok[1]} inside .subckt {cell}")
            cell = tok[1]
            if cell.lower() in subckts:
                raise Stop(f"{path}: .subckt {cell} defined twice")
            subckts[cell.lower()] = ([t for t in tok[2:] if "=" not in t], [], cell)
        elif head == ".ends":
            cell = None
        elif cell is not None:
            if head[0] != "x":
                raise Stop(f"{path}: in {cell}, '{line}': the schematic must use the kit's devices (X lines)")
            subckts[cell.lower()][1].append(line)
        elif head in (".param", ".end"):
            continue
        else:
            raise Stop(f"{path}: a line outside any .subckt that fingers does not understand: '{line}'")
    return subckts


class Node:
    """One schematic instance of a subcircuit (the core itself at the root)."""

    def __init__(self, path, name, cell, formals, actuals):
        self.path, self.name, self.cell = path, name, cell
        self.formals, self.actuals = formals, actuals       # actuals: flat schematic nets, folded
        self.devices, self.children, self.wells = [], [], []


class Device:
    def __init__(self, name, model, nets, params, node=None, path=None):
        self.name, self.model, self.nets, self.params = name, model, nets, params
        self.node, self.path = node, path
        self.kind = kind(model)


def flatten(subckts, cell, path, name, actuals, devices):
    """The schematic tree under cell, its devices' nets as flat names: the core's own nets as they are
    (folded), a leaf's inner net N as path.n."""
    ports, lines, original = subckts[cell.lower()]
    if len(ports) != len(actuals):
        raise Stop(f"{path or cell}: {len(actuals)} nets for the {len(ports)} ports of {original}")
    node = Node(path, name, original, ports, actuals)
    local = {p.lower(): a for p, a in zip(ports, actuals)}

    def flat(net):
        n = net.lower()
        if n in ("0", "gnd"):
            return "0"
        if n not in local:
            local[n] = f"{path}.{n}" if path else n
        return local[n]

    for line in lines:
        inst, nets, model, params = split_instance(line)
        where = f"{path}.{inst.lower()}" if path else inst.lower()
        if model.lower() in subckts:
            node.children.append(flatten(subckts, model, where, inst, [flat(n) for n in nets], devices))
        elif model.lower() in WELLS:
            node.wells.append(Device(inst, model, [flat(n) for n in nets], params, node, where))
        elif kind(model):
            d = Device(inst, model, [flat(n) for n in nets], params, node, where)
            check_terminals(d, where)
            node.devices.append(d)
            devices.append(d)
        else:
            raise Stop(f"schematic {where}: model {model} is neither a subcircuit of the schematic nor a device "
                       f"the layout has (MOS, {', '.join(sorted(RESISTORS | CAPACITORS | WELLS))})")
    return node


def check_terminals(d, where):
    n = len(d.nets)
    if (d.kind == "mos" and n != 4) or (d.kind == "res" and n not in (2, 3)) or (d.kind == "cap" and n != 2):
        raise Stop(f"{where}: {d.model} with {n} terminals")


# ---------------------------------------------------------------- extraction
def number(value, line):
    m = re.fullmatch(r"([\d.]+(?:e-?\d+)?)u", value, re.I)
    if not m:
        raise Stop(f"a width that is not in um: '{line}'")
    return float(m.group(1))


def read_extraction(path):
    """Magic's merged netlist: (cell, ports, devices, capacitor lines), MOS fingers merged (w=k*w ng=k)."""
    cell, ports, devices, caps = None, [], [], []
    for line in logical_lines(path):
        tok = line.split()
        if tok[0].lower() == ".subckt":
            if cell is not None:
                raise Stop(f"{path}: a second .subckt {tok[1]}")
            cell, ports = tok[1], tok[2:]
            continue
        if tok[0].lower() == ".ends":
            break
        if cell is None:
            raise Stop(f"'{line}' before any .subckt in {path}")
        line = " ".join([tok[0]] + [ODD.sub("_", t) for t in tok[1:]])
        if tok[0][0] in "Cc":
            caps.append(line)
            continue
        if tok[0][0] not in "Xx":
            raise Stop(f"a line it does not understand: '{line}'")
        name, nets, model, params = split_instance(line)
        d = Device(name, model, nets, params)
        if d.kind is None:
            raise Stop(f"a line it does not understand: '{line}'")
        check_terminals(d, name)
        keys = [k.lower() for k, _ in params]
        k = 1
        if "m" in keys:
            k = int(params[keys.index("m")][1])
        if d.kind == "mos":
            if "w" not in keys:
                raise Stop(f"no w= in '{line}'")
            new = []
            for key, value in params:
                if key.lower() in DROP or key.lower() == "m":
                    continue
                if key.lower() == "w":
                    new += [(key, f"{k * number(value, line):g}u"), ("ng", str(k))]
                else:
                    new.append((key, value))
            d.params = new
        elif d.kind == "res" and k != 1:
            # k equal segments in parallel: one resistor of k times the width
            d.params = [(key, f"{k * number(value, line):g}u" if key.lower() == "w" else value)
                        for key, value in params if key.lower() != "m"]
        devices.append(d)
    if cell is None or not any(d.kind == "mos" for d in devices):
        raise Stop(f"no subcircuit with MOS devices in {path}")
    return cell, ports, devices, caps


def shorted(d):
    """All terminals but the bulk (MOS) or body (resistor) on one net: a device that carries nothing."""
    signal = d.nets[:3] if d.kind == "mos" else d.nets[:2]
    return len(set(signal)) == 1


def merge_segments(devices):
    """Parallel rppd segments of one length (the same ends and body) as one rppd of the summed width."""
    groups, out, merged = {}, [], 0
    for d in devices:
        if d.kind != "res" or shorted(d):
            out.append(d)
            continue
        params = dict((k.lower(), v) for k, v in d.params)
        if "w" not in params or "l" not in params:
            raise Stop(f"{d.name}: {d.model} without w= or l=")
        key = (d.model.lower(), tuple(sorted(d.nets[:2])), tuple(d.nets[2:]), params["l"])
        if key in groups:
            first = groups[key]
            w = number(dict((k.lower(), v) for k, v in first.params)["w"], first.name) + number(params["w"], d.name)
            first.params = [(k, f"{w:g}u" if k.lower() == "w" else v) for k, v in first.params]
            first.segments.append(d.name)
            merged += 1
        else:
            d.segments = [d.name]
            groups[key] = d
            out.append(d)
    return out, merged


# ---------------------------------------------------------------- matching
def orders(d):
    """The extracted device's terminals in each order that the schematic's may take."""
    n = list(range(len(d.nets)))
    if d.kind == "mos":
        return [n, [2, 1, 0, 3]]
    return [n, [1, 0] + n[2:]]


def body_free(s):
    """A schematic resistor whose body is tied to one of its own ends (a leaf without a substrate port)."""
    return s.kind == "res" and len(s.nets) == 3 and s.nets[2] in s.nets[:2]


def fits(s, e, sch2ext, ext2sch):
    """The orders in which extracted e can be schematic s under the net map so far, each with the new pairs."""
    if s.model.lower() != e.model.lower():
        return []
    n = min(len(s.nets), len(e.nets))
    if body_free(s):
        n = 2
    found = []
    for order in orders(e):
        x = [e.nets[i] for i in order]
        pairs, back, ok = {}, {}, True
        for a, b in zip(s.nets[:n], [v.lower() for v in x[:n]]):
            if sch2ext.get(a, b) != b or ext2sch.get(b, a) != a or pairs.setdefault(a, b) != b \
                    or back.setdefault(b, a) != a:
                ok = False
                break
        if ok:
            found.append((order, {a: b for a, b in pairs.items() if a not in sch2ext}))
    return found


def describe(d):
    return f"{d.path or d.name} ({d.model} {' '.join(d.nets)})"


def match(sch, ext, ext_nets):
    """Schematic device -> (extracted device, order); the net map; errors. Labelled nets seed the map."""
    sch2ext, ext2sch = {}, {}
    for s in sch:
        for n in s.nets:
            if "." not in n and n in ext_nets:
                sch2ext[n] = n
                ext2sch[n] = n
    matched, used = {}, set()
    loose = False            # a unique pair whose orders still disagree on inner nets: take the first
    while True:
        progress = False
        for s in sch:
            if id(s) in matched:
                continue
            cands = [(e, f) for e in ext if id(e) not in used for f in [fits(s, e, sch2ext, ext2sch)] if f]
            if len(cands) != 1:
                continue
            e, found = cands[0]
            rivals = [t for t in sch if id(t) not in matched and t is not s and fits(t, e, sch2ext, ext2sch)]
            if rivals:
                continue
            if len({tuple(sorted(new.items())) for _, new in found}) > 1 and not loose:
                continue
            order, new = found[0]
            matched[id(s)] = (e, order)
            used.add(id(e))
            for a, b in new.items():
                sch2ext[a], ext2sch[b] = b, a
            progress = True
        if progress:
            loose = False
        elif not loose:
            loose = True
        else:
            break
    errors = []
    for s in sch:
        if id(s) in matched:
            continue
        cands = [e for e in ext if id(e) not in used and fits(s, e, sch2ext, ext2sch)]
        if not cands:
            same = [e for e in ext if e.model.lower() == s.model.lower() and id(e) not in used]
            hint = f"; unmatched {s.model} in the layout: {', '.join(describe(e) for e in same)}" if same else \
                f"; no unmatched {s.model} in the layout"
            errors.append(f"schematic {describe(s)}: no extracted device connects these nets{hint}")
        elif len(cands) == 1:
            errors.append(f"schematic {describe(s)}: not unique, its one extracted match {describe(cands[0])} "
                          f"matches another schematic device too")
        else:
            errors.append(f"schematic {describe(s)}: not unique, {len(cands)} extracted devices match: "
                          f"{', '.join(describe(e) for e in cands)}")
    for e in ext:
        if id(e) in used:
            continue
        claim = [s for s in sch if id(s) not in matched and fits(s, e, sch2ext, ext2sch)]
        if len(claim) > 1:
            errors.append(f"extracted {describe(e)}: not unique, {len(claim)} schematic devices match: "
                          f"{', '.join(describe(s) for s in claim)}")
        elif not claim and not shorted(e):
            errors.append(f"extracted {describe(e)}: no schematic device connects these nets, and it is no dummy")
    return matched, sch2ext, errors


# ---------------------------------------------------------------- sizes
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
SIZE_TOL = 0.01              # a matched device's W and L against the schematic's, relative


def metres(value, where):
    """A size as the schematic or Magic writes it (64e-6, 100u, 0.26u), in metres."""
    m = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)([munp]?)", value.strip().lower())
    if not m:
        raise Stop(f"{where}: a size it cannot read: '{value}'")
    return float(m.group(1)) * SCALE[m.group(2)]


def check_sizes(sch, matched):
    """Each matched device's drawn W and L (a MOS's W summed over its fingers) against the schematic's,
    within SIZE_TOL: a device with the right nets and the wrong size is not the schematic's."""
    errors = []
    for s in sch:
        e, _ = matched[id(s)]
        ps, pe = (dict((k.lower(), v) for k, v in d.params) for d in (s, e))
        for key in ("w", "l"):
            if key not in ps or key not in pe:
                errors.append(f"{describe(s)}: no {key}= in the schematic or in the layout")
                continue
            a, b = metres(ps[key], s.path), metres(pe[key], e.name)
            if abs(b / a - 1) > SIZE_TOL:
                errors.append(f"{describe(s)}: {key} = {a * 1e6:.4g} um in the schematic, "
                              f"{b * 1e6:.4g} um drawn ({e.name})")
    return errors


# ---------------------------------------------------------------- writing
def device_line(name, e, order, local):
    nets = [local[e.nets[i].lower()] for i in order]
    return " ".join([name] + nets + [e.model] + [f"{k}={v}" for k, v in e.params])


def well_nets(w, sch2ext):
    """An isolated well's nets in the extraction: each must be a net that an extracted device or a port reaches."""
    nets = []
    for n in w.nets:
        if n != "0" and n not in sch2ext:
            raise Stop(f"schematic {describe(w)}: its net {n} reaches no extracted device or port")
        nets.append(sch2ext.get(n, n).lower())
    return nets


def well_line(w, sch2ext, local):
    return " ".join([w.name] + [local[n] for n in well_nets(w, sch2ext)] + [w.model] +
                    [f"{k}={v}" for k, v in w.params])


def write_wrappers(node, cell, matched, sch2ext, ext_name, subckts, out_defs):
    """Define node's wrapper (children first); return its instance's extracted nets in port order."""
    child_ports = [(c, write_wrappers(c, cell, matched, sch2ext, ext_name, subckts, out_defs))
                   for c in node.children]
    wrapper = f"{cell}_{node.path.replace('.', '_')}"
    if wrapper.lower() in subckts:
        raise Stop(f"the wrapper name {wrapper} is a subcircuit of the schematic")

    def ext_of(net):
        return sch2ext.get(net, net).lower()

    actual = [ext_of(a) for a in node.actuals]
    local, taken = {}, set()
    for f, a in zip(node.formals, actual):
        local.setdefault(a, f)
        taken.add(f.lower())
    used = set()
    for d in node.devices:
        e, _ = matched[id(d)]
        used.update(n.lower() for n in e.nets)
    for w in node.wells:
        used.update(well_nets(w, sch2ext))
    for _, nets in child_ports:
        used.update(nets)
    extras = []
    back = {b: a for a, b in sch2ext.items()}
    for net in sorted(used - set(local)):
        inner = back.get(net, "")
        name = inner[len(node.path) + 1:] if inner.startswith(node.path + ".") else ext_name(net)
        if "." in name or name.lower() in taken:
            name = ext_name(net)
        while name.lower() in taken:
            name += "_x"
        taken.add(name.lower())
        local[net] = name
        extras.append(net)
    lines = [f".subckt {wrapper} {' '.join(node.formals + [local[n] for n in extras])}"]
    for d in node.devices:
        e, order = matched[id(d)]
        lines.append(device_line(d.name, e, order, local))
    for w in node.wells:
        lines.append(well_line(w, sch2ext, local))
    for c, nets in child_ports:
        lines.append(" ".join([c.name] + [local[n] for n in nets] + [f"{cell}_{c.path.replace('.', '_')}"]))
    lines.append(f".ends {wrapper}")
    out_defs.append("\n".join(lines))
    return actual + extras


def main():
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    src, schematic, out = sys.argv[1:]
    if os.path.exists(out):
        os.remove(out)          # a run that stops leaves no stale netlist for signoff to simulate
    try:
        report = fingers(src, schematic, out)
    except Stop as stop:
        sys.exit(f"fingers: {stop}")
    print(report)


def fingers(src, schematic, out):
    cell, magic_ports, ext, caps = read_extraction(src)
    subckts = read_schematic(schematic)
    if cell.lower() not in subckts:
        raise Stop(f"no .subckt {cell} in {schematic} or the files it includes")
    ports = subckts[cell.lower()][0]
    sch = []
    root = flatten(subckts, cell, "", cell, [p.lower() for p in ports], sch)
    ext, n_segments = merge_segments(ext)
    ext_nets = {}
    for n in magic_ports + [n for e in ext for n in e.nets] + [t for c in caps for t in c.split()[1:3]]:
        ext_nets.setdefault(n.lower(), n)
    for p in ports:
        ext_nets.setdefault(p.lower(), p)
    matched, sch2ext, errors = match(sch, ext, ext_nets)
    if not errors:
        errors = check_sizes(sch, matched)
    if errors:
        raise Stop(f"{src} against {schematic}:\n  " + "\n  ".join(errors))

    def ext_name(net):
        # a net of the schematic that no device reaches (a leaf's unused port) keeps its flat name, '.' as '_'
        return ext_nets.get(net, net.replace(".", "_"))

    # the core's top level: devices of the core's own schematic, the wrappers, the dummies, the wiring
    used = {id(matched[id(s)][0]) for s in sch}
    dummies = [e for e in ext if id(e) not in used]
    top_local = {n: ext_name(n) for n in ext_nets}
    defs, body = [], []
    for d in root.devices:
        e, order = matched[id(d)]
        body.append(device_line(d.name, e, order, top_local))
    for w in root.wells:
        body.append(well_line(w, sch2ext, top_local))
    taken = {d.name.lower() for d in root.devices} | {c.name.lower() for c in root.children}
    for c in root.children:
        nets = write_wrappers(c, cell, matched, sch2ext, ext_name, subckts, defs)
        body.append(" ".join([c.name] + [ext_name(n) for n in nets] + [f"{cell}_{c.path}"]))
    # a dummy with every terminal on the cell's ports (VSS, or an rppd between VDD and VDD over VSS) carries no
    # current and no charge that a supply does not hold: it is left out of the simulation, and listed
    port_set = {p.lower() for p in ports}
    inert = [e for e in dummies if all(n.lower() in port_set for n in e.nets)]
    for e in dummies:
        if e in inert:
            continue
        name = e.name if e.name.lower() not in taken else f"xdum_{e.name}"
        body.append(device_line(name, e, list(range(len(e.nets))), top_local))
    # Magic's unlabelled pieces that no device or port touches (the rppd cells' inner poly and diffusion):
    # they reach other nets only through capacitors, so a simulator finds no DC path to them (a singular
    # matrix). Their capacitors are left out, and their sum said; so are capacitors of 0 fF.
    touched = {p.lower() for p in ports} | {n.lower() for e in ext for n in e.nets}
    kept, dropped_ff, dropped_n = [], 0.0, 0
    for c in caps:
        tok = c.split()
        value = tok[3]
        ff = 0.0 if value == "0" else float(value[:-1]) if value.endswith("f") else 1e15 * float(value)
        if ff == 0.0 or any(n.lower() not in touched and n != "0" for n in tok[1:3]):
            dropped_ff += ff
            dropped_n += 1
            continue
        kept.append(c)
    bodies = [s for s in sch if body_free(s) and len(matched[id(s)][0].nets) == 3
              and matched[id(s)][0].nets[2].lower() != sch2ext.get(s.nets[2], s.nets[2])]
    n_mos = sum(1 for e in ext if e.kind == "mos")
    wrappers = ", ".join(f"{c.name}: {cell}_{c.path}" for c in root.children)
    listed = ", ".join(f"{e.name} {e.model}" for e in dummies)
    header = [f"* {cell}: drawn, and extracted by Magic (layout/extract.tcl), each MOS's parallel fingers as one",
              "* multi-finger device, each device under its schematic name in a wrapper per schematic instance",
              f"* ({wrappers}) (layout/fingers.py); generated, not committed",
              f"* named: {len(sch)} devices of the schematic; dummies at the top level under Magic's names: "
              f"{len(dummies)}" + (f" ({listed})" if dummies else ""),
              f"* rppd segments merged into the resistor they belong to: {n_segments}"]
    if inert:
        header.append("* dummies left out of the simulation, every terminal on the cell's ports: " +
                      ", ".join(" ".join([e.name, e.model] + [top_local[n.lower()] for n in e.nets]) for e in inert))
    for s in bodies:
        header.append(f"* body of {s.path}: {ext_name(matched[id(s)][0].nets[2].lower())} in the layout "
                      f"(the schematic ties it to its own end, {ext_name(s.nets[2])})")
    carried = []
    todo = [root]
    while todo:
        node = todo.pop()
        carried += [w.path for w in node.wells]
        todo += node.children
    if carried:
        header.append(f"* carried from the schematic, as Magic extracts no device for an isolated p-well: "
                      f"{', '.join(sorted(carried))}")
    header.append(f"* left out: {dropped_n} capacitors of 0 fF or to pieces that no device or port touches, "
                  f"{dropped_ff:.2f} fF in all")
    with open(out, "w") as f:
        f.write("\n".join(header) + "\n")
        f.write("\n".join(defs) + "\n")
        f.write(f".subckt {cell} {' '.join(ports)}\n" + "\n".join(body + kept) + f"\n.ends {cell}\n")
    return (f"fingers: {n_mos} MOS devices, {len(sch)} named as in the schematic, {len(dummies)} dummies, "
            f"{len(kept)} wiring capacitors ({dropped_n} left out, {dropped_ff:.2f} fF) -> {out}")


if __name__ == "__main__":
    main()
