#!/usr/bin/env python3
"""Reduce the pixel's Magic extraction for the benches that simulate the drawn pixel.

usage: reduce_pex.py IN.spice OUT.spice [NEIGHBOURS.spice]

make extracted writes build/extracted/pixel_reduced.spice from build/extracted/pixel.spice
as the subcircuit pixel_drawn, which the column and pixel decks include. Device lines are
kept as Magic wrote them. Every capacitor keeps its value; only where it ends changes:
- a coupling to a shared line (vcm, vref_pr, vbp_pr, vbn_ota, col) is kept, whatever its
  size, since eight pixels charge each of them and a filter of MOhm holds them;
- a coupling between a signal net and a switched line is kept, whatever its size;
- a coupling between two signal nets is kept from 50 aF up;
- a coupling between two lines that pulse together (trk 3 and shr 1, trk 4 and shr 2)
  is dropped, since it is never charged; trk 1 and shr 3, and trk 2 and shr 4, part for
  one pulse at each end of a frame's 32, so theirs goes to ground on both lines at 1/32;
- a coupling between other switched lines, whose edges never meet, goes to ground on
  both lines, which draws the same charge from their drivers;
- a coupling to vdd, which every bench holds with a supply source, and a smaller one
  between signal nets go to ground on both of their nets.
Then the capacitors from each net to ground are merged.

NEIGHBOURS.spice, when given, holds the subcircuit pixel_neighbours: what seven more
pixels put on the column's lines, for a bench that simulates one pixel. Each coupling
of a column line or a shared line is repeated seven times, by the same rules, and a
coupling to one of the pixel's own nets (and to its own sel and sel_n, which pulse
at other times) goes to ground on the line.
"""
import sys
from collections import defaultdict

GROUND = {"vss", "0"}
QUIET = GROUND | {"vdd"}
SHARED = {"vcm", "vref_pr", "vbp_pr", "vbn_ota", "col"}
SWITCHED = {"trk1", "trk2", "trk3", "trk4", "shr1", "shr2", "shr3", "shr4",
            "bsel1", "bsel2", "bsel3", "bsel4", "rst", "sel", "sel_n", "col_rst"}
SIGNAL_THRESHOLD = 50e-18
TWINS = {frozenset(pair): share for pair, share in [
    (("trk3", "shr1"), 0.0), (("trk4", "shr2"), 0.0),
    (("trk1", "shr3"), 1.0 / 32), (("trk2", "shr4"), 1.0 / 32)]}


COLUMN_LINES = SWITCHED - {"sel", "sel_n"}
NEIGHBOURS = 7


def neighbours(caps, dst):
    ports = sorted(COLUMN_LINES) + sorted(SHARED)
    lines = COLUMN_LINES | SHARED
    coupled, grounded = defaultdict(float), defaultdict(float)
    for a, b, c in caps:
        c *= NEIGHBOURS
        on_a, on_b = a in lines, b in lines
        if not (on_a or on_b):
            continue
        if not (on_a and on_b):
            grounded[a if on_a else b] += c
            continue
        twin = TWINS.get(frozenset((a, b)))
        if twin is not None:
            grounded[a] += c * twin
            grounded[b] += c * twin
        elif a in SHARED or b in SHARED:
            coupled[tuple(sorted((a, b)))] += c
        else:
            grounded[a] += c
            grounded[b] += c
    out = ["* written by layout/reduce_pex.py: the couplings and line loads of %d more pixels"
           % NEIGHBOURS, ".subckt pixel_neighbours %s vss" % " ".join(ports)]
    out += ["Cn%d %s %s %.6g" % (i, a, b, c) for i, ((a, b), c) in enumerate(sorted(coupled.items()))]
    out += ["Cl%d %s vss %.6g" % (i, net, c) for i, (net, c) in enumerate(sorted(grounded.items()))]
    out += [".ends pixel_neighbours"]
    open(dst, "w").write("\n".join(out) + "\n")
    print("pixel_neighbours: %d couplings, %.4g fF to ground"
          % (len(coupled), sum(grounded.values()) * 1e15))


def main(src, dst, neighbours_dst=None):
    lines = open(src).read().splitlines()
    body, caps = [], []
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "Cc":
            caps.append((fields[1], fields[2], float(fields[3])))
        else:
            body.append(line)

    kept, grounded = [], defaultdict(float)
    total = moved = dropped = small = 0.0
    for a, b, c in caps:
        total += c
        if a in GROUND or b in GROUND:
            grounded[b if a in GROUND else a] += c
            continue
        switched = (a in SWITCHED) + (b in SWITCHED)
        twin = TWINS.get(frozenset((a, b)))
        if twin is not None:
            grounded[a] += c * twin
            grounded[b] += c * twin
            dropped += c * (1.0 - 2.0 * twin)
        elif a in QUIET or b in QUIET:
            grounded[a] += c
            grounded[b] += c
            moved += c
        elif a in SHARED or b in SHARED:
            kept.append((a, b, c))
        elif switched == 2 or (switched == 0 and c < SIGNAL_THRESHOLD):
            grounded[a] += c
            grounded[b] += c
            moved += c
            if switched == 0:
                small += c
        else:
            kept.append((a, b, c))

    for index, line in enumerate(body):
        if line.lower().startswith(".subckt pixel "):
            body[index] = ".subckt pixel_drawn " + line.split(None, 2)[2]
        elif line.lower().strip() == ".ends pixel":
            body[index] = ".ends pixel_drawn"
    end = next(i for i, line in enumerate(body) if line.lower().startswith(".ends"))
    out = ["* reduced by layout/reduce_pex.py: %d of %d capacitors kept as couplings, "
           "%.4g fF of %.4g fF moved to ground (%.4g fF of it between signal nets under %g aF), "
           "%.4g fF between twin lines dropped"
           % (len(kept), len(caps), moved * 1e15, total * 1e15, small * 1e15,
              SIGNAL_THRESHOLD * 1e18, dropped * 1e15)]
    out += ["Ck%d %s %s %.6g" % (i, a, b, c) for i, (a, b, c) in enumerate(kept)]
    out += ["Cg%d %s vss %.6g" % (i, net, c) for i, (net, c) in enumerate(sorted(grounded.items()))]
    body[end:end] = out
    open(dst, "w").write("\n".join(body) + "\n")
    print(out[0][2:])
    if neighbours_dst:
        neighbours(caps, neighbours_dst)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: reduce_pex.py IN.spice OUT.spice [NEIGHBOURS.spice]")
    main(*sys.argv[1:])
