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

A placed DEF's COMPONENTS (checks of placed DEFs: checks/orient_lef.tcl, island_stacking.tcl,
block_cells.tcl, flow/kit_neighbours.tcl; case c-04):
  damage.py place IN.def OUT.def     DAMAGE_PLACE="INST REF DX DY ORIENT": INST placed at REF's
                                      location moved by DX, DY (um) in orientation ORIENT (REF may
                                      be INST; INST or REF "master=M": the first instance of M
                                      standing N)
  damage.py source_user IN.def OUT.def  `+ SOURCE USER` written between the master and the rest
                                      of the statement of every component named in DAMAGE_INSTS
                                      or of a master in DAMAGE_MASTERS (legal DEF)
  damage.py truncate IN.def OUT.def  the file cut after the first half of its component
                                      statements (no END COMPONENTS, no END DESIGN)
  damage.py count IN.def OUT.def     the COMPONENTS count one more than the statements
  damage.py garble IN.def OUT.def    one component's placement point without its y (DAMAGE_INST,
                                      default ls_0 or the first)
  damage.py unplaced IN.def OUT.def  one component's placement removed (DAMAGE_INST as garble)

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


COMP = re.compile(r"^([ \t]*- (\S+) (\S+))([^;]*);[ \t]*\n", re.M)


def components(text):
    """(section match, [component statement matches]) of the COMPONENTS section."""
    sec = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not sec:
        fail("no COMPONENTS section")
    return sec, list(COMP.finditer(text, sec.start(2), sec.end(2)))


def units(text):
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not m:
        fail("no UNITS")
    return int(m.group(1))


def find(comps, spec):
    """The component named spec, or with spec "master=M" the first of M standing N."""
    for m in comps:
        if spec.startswith("master="):
            if m.group(3) == spec[7:] and re.search(r"\) N\s*$", m.group(4)):
                return m
        elif m.group(2) == spec:
            return m
    fail("no component %s" % spec)


def target(comps):
    want = os.environ.get("DAMAGE_INST")
    if want:
        return find(comps, want)
    return next((m for m in comps if m.group(2) == "ls_0"), comps[0] if comps else None) or fail("no components")


def place(lines):
    text = "".join(lines)
    try:
        inst, ref, dx, dy, orient = os.environ["DAMAGE_PLACE"].split()
    except (KeyError, ValueError):
        fail("DAMAGE_PLACE='INST REF DX DY ORIENT' not given")
    dbu = units(text)
    sec, comps = components(text)
    r = re.search(r"\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", find(comps, ref).group(4))
    if not r:
        fail("%s is not placed" % ref)
    x, y = int(r.group(1)) + round(float(dx) * dbu), int(r.group(2)) + round(float(dy) * dbu)
    m = find(comps, inst)
    rest, n = re.subn(r"\+ (PLACED|FIXED) \( -?\d+ -?\d+ \) \S+", r"+ \1 ( %d %d ) %s" % (x, y, orient), m.group(4))
    if n != 1:
        fail("%s has no placement" % m.group(2))
    lines[:] = [text[:m.start(4)] + rest + text[m.end(4):]]
    return "%s (%s) now at ( %d %d ) %s, from %s moved by %s %s um" % (m.group(2), m.group(3), x, y, orient, ref, dx, dy)


def source_user(lines):
    text = "".join(lines)
    names = set(os.environ.get("DAMAGE_INSTS", "").split())
    masters = set(os.environ.get("DAMAGE_MASTERS", "").split())
    sec, comps = components(text)
    hit = [m for m in comps if m.group(2) in names or m.group(3) in masters]
    if not hit:
        fail("no component named in DAMAGE_INSTS or of DAMAGE_MASTERS")
    for m in reversed(hit):
        if "+ SOURCE" in m.group(4):
            fail("%s has a SOURCE already" % m.group(2))
        text = text[:m.end(1)] + " + SOURCE USER" + text[m.end(1):]
    lines[:] = [text]
    return "+ SOURCE USER before the placement of %d components (%s)" % (len(hit), " ".join(m.group(2) for m in hit[:5]) + (" ..." if len(hit) > 5 else ""))


def truncate(lines):
    text = "".join(lines)
    sec, comps = components(text)
    if len(comps) < 2:
        fail("fewer than two components")
    k = len(comps) // 2
    lines[:] = [text[:comps[k].start()]]
    return "cut after %d of %d component statements (no END COMPONENTS)" % (k, len(comps))


def count(lines):
    text = "".join(lines)
    sec, comps = components(text)
    n = int(sec.group(1))
    lines[:] = [text[:sec.start(1)] + str(n + 1) + text[sec.end(1):]]
    return "COMPONENTS %d ; for %d statements" % (n + 1, len(comps))


def garble(lines):
    text = "".join(lines)
    sec, comps = components(text)
    m = target(comps)
    rest, n = re.subn(r"(\+ (?:PLACED|FIXED) \( -?\d+) -?\d+ \)", r"\1 )", m.group(4))
    if n != 1:
        fail("%s has no placement" % m.group(2))
    lines[:] = [text[:m.start(4)] + rest + text[m.end(4):]]
    return "%s: placement point without its y" % m.group(2)


def unplaced(lines):
    text = "".join(lines)
    sec, comps = components(text)
    m = target(comps)
    rest, n = re.subn(r"\s*\+ (?:PLACED|FIXED) \( -?\d+ -?\d+ \) \S+", "", m.group(4))
    if n != 1:
        fail("%s has no placement" % m.group(2))
    lines[:] = [text[:m.start(4)] + rest + " " + text[m.end(4):]]
    return "%s: placement removed" % m.group(2)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("shift", "cut", "no_taps", "vddl_off", "swap", "unshift", "lo_on_vpwr", "drop_master",
                                                "place", "source_user", "truncate", "count", "garble", "unplaced"):
        print(__doc__)
        sys.exit(2)
    mode, src, dst = sys.argv[1:]
    lines = open(src).readlines()
    what = globals()[mode](lines)
    open(dst, "w").write("".join(lines))
    print("damage: " + what)


main()
