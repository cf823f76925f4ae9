#!/usr/bin/env python3
"""Damaged copies of a routed block, made at test time (tests/jobs.d/block.sh), never committed.

  damage.py shift   IN.def OUT.def   one vertical met2 wire moved half a track towards its
                                      neighbour on the next track (another net): spacing
                                      error, and the wire leaves the vias at its ends (open)
  damage.py cut     IN.def OUT.def   one met1 wire of a signal net deleted (open)
  damage.py no_taps IN.def OUT.def   every tap cell removed (latch-up rules LU.2/LU.3)
  damage.py vddl_off IN.def OUT.def  the VDDL stripe's vias to the shifters' VDDL pins removed
  damage.py swap    IN.v   OUT.v     the A inputs of two cells on different nets exchanged
                                      in the routed netlist (the schematic side of LVS)
  damage.py unshift IN.v   OUT.v     one level shifter (ls_<n>) taken out of a crossing: its
                                      output net joined to its input net (two-supply block)
  damage.py lo_on_vpwr IN.v OUT.v    one VDDL-domain cell (VPWR on VDDL) tied to VPWR instead
                                      (VPWR and VPB): a VDDL cell on the high supply
  damage.py drop_master IN.v OUT.v   every instance of one master (DAMAGE_MASTER, else the
  damage.py drop_master IN.def OUT.def  one with the fewest instances, ties: the first by name)
                                      removed: a netlist or a DEF that lacks one library cell

Prints one line saying what it changed; exits 2 if it found nothing to damage.
"""
import os
import re
import sys


def fail(msg):
    print("damage: cannot damage: " + msg)
    sys.exit(2)


def nets_section(lines):
    start = next((i for i, l in enumerate(lines) if re.match(r"^NETS \d+ ;", l)), None)
    if start is None:
        fail("no NETS section")
    end = next(i for i in range(start, len(lines)) if lines[i].startswith("END NETS"))
    return start, end


def net_of(lines, i, start):
    """Name of the net whose statement holds line i."""
    for j in range(i, start, -1):
        m = re.match(r"^\s*- (\S+) ", lines[j])
        if m:
            return m.group(1)
    return "?"


def shift(lines):
    start, end = nets_section(lines)
    pitch = None
    for l in lines:
        m = re.match(r"^TRACKS X \d+ DO \d+ STEP (\d+) LAYER met2 ;", l)
        if m:
            pitch = int(m.group(1))
    if not pitch:
        fail("no met2 TRACKS X")
    wires = []  # (x, y1, y2, line index, net)
    for i in range(start, end):
        m = re.match(r"^(\s*NEW met2 )\( (\d+) (\d+) \) \( \* (\d+) \)\s*$", lines[i])
        if m:
            x, y1, y2 = int(m.group(2)), int(m.group(3)), int(m.group(4))
            wires.append((x, min(y1, y2), max(y1, y2), i, net_of(lines, i, start)))
    for a in wires:
        for b in wires:
            if b[0] == a[0] + pitch and a[4] != b[4] and min(a[2], b[2]) - max(a[1], b[1]) >= 1000:
                half = pitch // 2 // 5 * 5
                x, i = a[0], a[3]
                lines[i] = re.sub(r"\( %d (\d+) \)" % x, r"( %d \1 )" % (x + half), lines[i], count=1)
                return "shifted the met2 wire of net %s at x %.3f by %.3f um towards net %s" % (
                    a[4], x / 1000, half / 1000, b[4])
    fail("no pair of met2 wires on adjacent tracks")


def cut(lines):
    start, end = nets_section(lines)
    for i in range(start, end):
        m = re.match(r"^\s*NEW met1 \( (\d+) (\d+) \) \( (\d+) \* \)\s*(;?)\s*$", lines[i])
        if m and abs(int(m.group(3)) - int(m.group(1))) >= 2000:
            net = net_of(lines, i, start)
            if net in ("VPWR", "VGND", "VDDL"):
                continue
            lines[i] = "" if not m.group(4) else " ;\n"
            return "deleted a %.2f um met1 wire of net %s" % (abs(int(m.group(3)) - int(m.group(1))) / 1000, net)
    fail("no met1 wire of 2 um or longer")


def no_taps(lines):
    text = "".join(lines)
    taps = re.findall(r"^ *- \S+ \S+__tap_1 [^;]*;\n", text, re.M)
    if not taps:
        fail("no tap cell")
    for t in taps:
        text = text.replace(t, "", 1)
    n = int(re.search(r"^COMPONENTS (\d+) ;", text, re.M).group(1))
    text = re.sub(r"^COMPONENTS \d+ ;", "COMPONENTS %d ;" % (n - len(taps)), text, count=1, flags=re.M)
    lines[:] = [text]
    return "removed %d tap cells" % len(taps)


def vddl_off(lines):
    start = next((i for i, l in enumerate(lines) if re.match(r"^\s*- VDDL \( PIN VDDL \)", l)), None)
    if start is None:
        fail("no VDDL special net")
    end = next(i for i in range(start, len(lines)) if lines[i].rstrip().endswith(";"))
    body = [l for l in lines[start + 1:end + 1] if "M1M2_PR" not in l]
    n = end - start - len(body)
    if n == 0 or not body:
        fail("no VDDL via to remove")
    body[0] = re.sub(r"^(\s*)NEW ", r"\1+ ROUTED ", body[0])
    lines[start + 1:end + 1] = body
    return "removed %d VDDL vias (stripe to the shifters' VDDL pins)" % n


def swap(lines):
    found = []
    for i, l in enumerate(lines):
        m = re.match(r"^(.*\.A\()([^)]+)(\).*)$", l.rstrip("\n"))
        if m:
            found.append((i, m))
            if len(found) == 2 and found[0][1].group(2) != found[1][1].group(2):
                break
            found = found[-1:] if len(found) == 2 else found
    if len(found) < 2:
        fail("no two .A() connections on different nets")
    (i, a), (j, b) = found
    lines[i] = a.group(1) + b.group(2) + a.group(3) + "\n"
    lines[j] = b.group(1) + a.group(2) + b.group(3) + "\n"
    return "swapped nets %s and %s on two A inputs" % (a.group(2), b.group(2))


def instances(text):
    """(start, end, master, name, {pin: net}) of each instance statement of a Verilog netlist."""
    out = []
    for m in re.finditer(r"^\s*(\w+)\s+(\S+)\s*\(((?:\s*\.\w+\s*\([^)]*\)\s*,?)+)\s*\);[ \t]*\n", text, re.M):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", m.group(3)))
        out.append((m.start(), m.end(), m.group(1), m.group(2), pins))
    return out


def unshift(lines):
    text = "".join(lines)
    ls = [i for i in instances(text) if re.match(r"^ls_\d+$", i[3]) and "A" in i[4] and "X" in i[4]]
    if not ls:
        fail("no level shifter ls_<n> with pins A and X")
    start, end, master, name, pins = ls[0]
    a, x = pins["A"], pins["X"]
    text = text[:start] + text[end:]
    # the shifter's output net becomes its input net everywhere (a wire straight through)
    text = re.sub(r"\(\s*%s\s*\)" % re.escape(x), "(%s)" % a, text)
    lines[:] = [text]
    return "removed level shifter %s (%s): net %s now driven straight from %s" % (name, master, x, a)


def lo_on_vpwr(lines):
    text = "".join(lines)
    lo = [i for i in instances(text) if i[4].get("VPWR") == "VDDL" and i[4].get("VPB") == "VDDL" and i[3].startswith("lo_")]
    if not lo:
        fail("no lo_ cell with VPWR and VPB on VDDL")
    start, end, master, name, pins = lo[0]
    stmt = re.sub(r"\.(VPWR|VPB)\s*\(\s*VDDL\s*\)", r".\1(VPWR)", text[start:end])
    lines[:] = [text[:start] + stmt + text[end:]]
    return "cell %s (%s): VPWR and VPB moved from VDDL to VPWR" % (name, master)


def pick(count):
    """DAMAGE_MASTER if given (it must be there), else the rarest master (ties: first by name)."""
    want = os.environ.get("DAMAGE_MASTER")
    if want:
        if want not in count:
            fail("no instance of %s" % want)
        return want
    return min(sorted(count), key=lambda k: count[k])


def drop_master(lines):
    text = "".join(lines)
    if re.search(r"^COMPONENTS \d+ ;", text, re.M):
        sec = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
        comps = list(re.finditer(r"^\s*- (\S+) (\S+) .*?;[ \t]*\n", sec.group(2), re.M | re.S))
        count = {}
        for m in comps:
            count[m.group(2)] = count.get(m.group(2), 0) + 1
        if not count:
            fail("no components")
        master = pick(count)
        body = "".join(m.group(0) for m in comps if m.group(2) != master)
        text = text[:sec.start()] + "COMPONENTS %d ;\n" % (len(comps) - count[master]) + body + text[sec.end(2):]
    else:
        insts = instances(text)
        count = {}
        for i in insts:
            count[i[2]] = count.get(i[2], 0) + 1
        if not count:
            fail("no instances")
        master = pick(count)
        for start, end, m, name, pins in reversed(insts):
            if m == master:
                text = text[:start] + text[end:]
    lines[:] = [text]
    return "removed the %d instance(s) of %s" % (count[master], master)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("shift", "cut", "no_taps", "vddl_off", "swap", "unshift", "lo_on_vpwr", "drop_master"):
        print(__doc__)
        sys.exit(2)
    mode, src, dst = sys.argv[1:]
    lines = open(src).readlines()
    what = globals()[mode](lines)
    open(dst, "w").write("".join(lines))
    print("damage: " + what)


main()
