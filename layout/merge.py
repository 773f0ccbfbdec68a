"""The project's extraction of the drawn vco: Magic's netlist with its parallel fingers merged and
every device named as the schematic names it.

Usage: python3 layout/merge.py MAGIC.spice SCHEMATIC.spice OUT.spice
Magic writes one device a finger (465 transistors for the core's 49) under numbers of its own;
ngspice's time grows with the fingers, and the benches and the noise estimate reach devices by their
schematic names (@m.xdut.xmt..., the slices xv1p...). Fingers with the same model, gate, bulk and
length between the same two nets become one device of their summed width, nf the finger count and
their summed junction areas and perimeters, the form the schematic uses, under the name of the
schematic's device with those nets, drain and source in the schematic's order (a finger drawn the
other way round joins with its areas swapped; the benches' [id] probes keep the schematic's sign).
A resistor drawn as a string of straight segments keeps its segments, named after the schematic's
resistor with their place in the string (xrf_1 ... xrf_15); a MIM takes the name of the schematic's
MIM on the same two nets with its size, and a bank bit's unit MIMs (the schematic's m) that name
with their number (xc3p_1 ... xc3p_8). Every wiring capacitor stays as Magic wrote it. A device
with no schematic match, of a kind this script does not know, or outside the vco cell is an error,
never dropped. Generated file: its first line says so.
"""
import collections
import os
import sys


def params(tokens):
    return dict(t.split("=", 1) for t in tokens if "=" in t)


def cell(lines, name="vco"):
    """The lines of one .subckt, its ports and its device lines (comments dropped)."""
    text = [ln.split(";")[0].rstrip() for ln in lines]
    i = next(k for k, ln in enumerate(text) if ln.lower().startswith(".subckt %s " % name))
    j = next(k for k, ln in enumerate(text) if k > i and ln.lower().startswith(".ends"))
    return text[i].split()[2:], [ln.split() for ln in text[i + 1:j] if ln and ln[0] in "Xx"]


def schematic_names(sch):
    """Keys of the schematic's devices: transistors by (model, gate, bulk, l, {drain, source}) (name
    and drain), resistors by (family, {ends}), MIMs by (top, bottom, w, l) (name and m)."""
    mos, res, mim = {}, {}, {}
    for t in sch:
        p = params(t)
        if "fet" in t[5] if len(t) > 5 else False:
            mos[(t[5], t[2], t[4], float(p["l"]), frozenset((t[1], t[3])))] = (t[0], t[1])
        elif "__res_" in t[4]:
            res[(t[4], float(p["w"]), frozenset((t[1], t[2])))] = t[0]
        elif "cap_mim" in t[3]:
            mim[(t[1], t[2], float(p["w"]), float(p["l"]))] = (t[0], int(p.get("m", 1)))
    return mos, res, mim


def kind(t):
    """A device line's kind: 'mos', 'res', 'mim' or None (not one this script knows)."""
    if len(t) > 5 and "fet" in t[5]:
        return "mos"
    if len(t) > 4 and "__res_" in t[4]:
        return "res"
    if len(t) > 3 and "cap_mim" in t[3]:
        return "mim"
    return None


def merge(lines, sch):
    ports, devs = cell(lines)
    mos_name, res_name, mim_name = schematic_names(sch)
    for t in devs:
        if kind(t) is None:
            raise SystemExit("merge: %s is no transistor, resistor or MIM this script knows: %s" % (t[0], " ".join(t)))
    # the output drops every device line of the file and writes devs' back: one not in devs would vanish
    written = collections.Counter(t[0] for t in (ln.split() for ln in lines) if t and t[0][0] in "Xx")
    stray = sorted((written - collections.Counter(t[0] for t in devs)).elements())
    if stray:
        raise SystemExit("merge: device lines outside .subckt vco (or indented): %s" % " ".join(stray))
    groups, order = {}, []
    for t in devs:
        if len(t) > 5 and "fet" in t[5]:
            d, gn, s, b, model = t[1:6]
            p = params(t[6:])
            key = (model, gn, b, float(p["l"]), frozenset((d, s)))
            if key not in groups:
                groups[key] = {"d": d, "s": s, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "nf": 0}
                order.append(key)
            gp = groups[key]
            same = (d == gp["d"])                    # a finger the other way round swaps its areas
            gp["w"] += float(p["w"])
            gp["nf"] += int(p.get("nf", 1))
            gp["ad"] += float(p["ad" if same else "as"])
            gp["as"] += float(p["as" if same else "ad"])
            gp["pd"] += float(p["pd" if same else "ps"])
            gp["ps"] += float(p["ps" if same else "pd"])
    out = []
    for key in order:
        if key not in mos_name:
            raise SystemExit("merge: no schematic transistor for %s %s g=%s b=%s l=%g" % (key[0], sorted(key[4]), key[1], key[2], key[3]))
        gp = groups[key]
        name, drain = mos_name[key]
        if gp["d"] != drain:                     # the schematic's drain first, its areas with it
            for x, y in (("d", "s"), ("ad", "as"), ("pd", "ps")):
                gp[x], gp[y] = gp[y], gp[x]
        out.append("%s %s %s %s %s %s w=%.4g l=%g nf=%d ad=%.5g as=%.5g pd=%.5g ps=%.5g\n" % (
            name, gp["d"], key[1], gp["s"], key[2], key[0], gp["w"], key[3], gp["nf"],
            gp["ad"], gp["as"], gp["pd"], gp["ps"]))
    # resistor segments: strings through nodes that only two segments touch
    segs = [t for t in devs if len(t) > 4 and "__res_" in t[4]]
    uses = collections.Counter(n for t in devs for n in (t[1:5] if len(t) > 5 and "fet" in t[5] else t[1:3]))
    by_node = collections.defaultdict(list)
    for k, t in enumerate(segs):
        by_node[t[1]].append(k)
        by_node[t[2]].append(k)
    inner = {n for n, ks in by_node.items() if len(ks) == 2 and uses[n] == 2 and n not in ports}
    seen = set()
    for k, t in enumerate(segs):
        if k in seen or (t[1] in inner and t[2] in inner):
            continue
        start = t[1] if t[1] not in inner else t[2]
        chain, node, cur = [k], (t[2] if start == t[1] else t[1]), k
        seen.add(k)
        while node in inner:
            cur = [j for j in by_node[node] if j != cur][0]
            seen.add(cur)
            chain.append(cur)
            node = segs[cur][2] if segs[cur][1] == node else segs[cur][1]
        model = segs[k][4]
        family, wid = model.rsplit("_", 1)
        rkey = (family, float(wid.replace("p", ".")), frozenset((start, node)))
        if rkey not in res_name:
            raise SystemExit("merge: no schematic resistor %s between %s and %s" % (family, start, node))
        for i, j in enumerate(chain):
            s = segs[j]
            out.append(" ".join(["%s_%d" % (res_name[rkey], i + 1) if len(chain) > 1 else res_name[rkey]] + s[1:]) + "\n")
    units = collections.defaultdict(list)
    for t in devs:
        if len(t) > 3 and "cap_mim" in t[3]:
            p = params(t[4:])
            mkey = (t[1], t[2], float(p["w"]), float(p["l"]))
            if mkey not in mim_name:
                raise SystemExit("merge: no schematic MIM %s" % (mkey,))
            units[mkey].append(t)
    for mkey, ts in units.items():
        name, m = mim_name[mkey]
        if len(ts) != m:
            raise SystemExit("merge: %d drawn units for %s, m=%d in the schematic" % (len(ts), name, m))
        for i, t in enumerate(ts):
            out.append(" ".join(["%s_%d" % (name, i + 1) if m > 1 else name] + t[1:]) + "\n")
    # everything else as Magic wrote it (the subckt lines and the wiring capacitors)
    body = []
    for ln in lines:
        t = ln.split()
        if t and t[0][0] in "Xx":
            continue
        if t and t[0].lower().startswith(".ends"):
            body.extend(out)
        body.append(ln)
    return body, len(order)


def main():
    src, schematic, dst = sys.argv[1], sys.argv[2], sys.argv[3]
    lines = open(src).readlines()
    ports, sch = cell(open(schematic).readlines())
    out, n = merge(lines, sch)
    fingers = sum(1 for line in lines if line[:1] in "Xx" and "fet" in line)
    note = "%d fingers merged into %d transistors, every device named as in %s" % (fingers, n, schematic)
    os.makedirs(os.path.dirname(dst) or ".", exist_ok=True)
    with open(dst, "w") as f:
        f.write("* generated by layout/merge.py from %s: %s\n" % (src, note))
        f.writelines(out)
    print("%s: %s" % (dst, note))


if __name__ == "__main__":
    main()
