#!/usr/bin/env python3
"""Write benches/frame_sources.spice, the array and core driven from sources as the sequencer
drives them: a frame after a wake, an awake frame and a slow re-read.

Usage: python3 scripts/frame_sources.py [OUTPUT]
"""

import sys
from pathlib import Path

SLOTS = 16
FRAMES = ("a", "b", "c")

HEAD = """\
* written by scripts/frame_sources.py; edit the script, not this file
* the array and the core alone, with wake, smp, sel_ref, the selects and valid driven from
* sources at the times at which the sequencer drives them (its edges in the frame bench at tt).
* frame a follows a wake: wake rises at wake_at, smp falls one clock later, sel_ref and sel0
* one clock after that, and slot 0 starts with valid lead clocks after the hold. frame b is an
* awake frame after the least tracking between frames, two clocks, and slot 0 starts two clocks
* after its hold. frame c reads the same inputs again with slots of reread. every later select
* rises at the start of its slot and the one before it falls overlap later; after slot 15 the
* selects fall, smp rises and valid falls. trig marks the trigger that the capturing edge 25 ns
* later takes, and drives nothing. the deck sets supply_start, supply_ramp, wake_at, clock,
* lead and reread, and drives src0 to src15 and src_ref
.param edge=1n overlap=0.35n track=2
.param hold_a={wake_at + clock}
.param select_a={hold_a + clock}
.param slot_a={hold_a + lead * clock}
.param end_a={slot_a + 16 * clock}
.param hold_b={end_a + track * clock}
.param select_b={hold_b + clock}
.param slot_b={hold_b + 2 * clock}
.param end_b={slot_b + 16 * clock}
.param hold_c={end_b + track * reread}
.param select_c={hold_c + reread}
.param slot_c={hold_c + 2 * reread}
.param end_c={slot_c + 16 * reread}

* analogue supply
vdda vdda 0 pwl(0 {supply_start * vdd} {supply_ramp} {vdd})

* bench reference, gated by wake, losing its current as iref nears vdda
biref vdda iref i = {10u} * min(max(v(wake) / {vddd} * 2 - 0.5, 0), 1)
+ * min(max((v(vdda) - v(iref)) / 0.2, 0), 1)

* shaper outputs through 1 kohm"""

BODY = """
* channels and bus loads, buffers and bias
xarray in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in_ref
+ smp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel_ref
+ wake force_sig sense_sig force_ref sense_ref vbn vdda 0 kumux_array
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref wake fast vbn vdda vdda vdda 0
+ kumux_core

* adc input and board
cload_sig out_sig 0 {cload}
cload_ref out_ref 0 {cload}

* static mode pin
vfast fast 0 {fast * vddd}
"""


def clock_of(frame):
    return "reread" if frame == "c" else "clock"


def pulse(rise, fall):
    """Points of one high pulse, rising at rise and falling at fall, as pwl text."""
    return f"{{{rise}}} 0 {{{rise} + edge}} {{vddd}} {{{fall}}} {{vddd}} {{{fall} + edge}} 0"


def select_points(k, frame):
    clock = clock_of(frame)
    slot = f"slot_{frame}"
    rise = f"select_{frame}" if k == 0 else f"{slot} + {k} * {clock}"
    fall = f"end_{frame}" if k == SLOTS - 1 else f"{slot} + {k + 1} * {clock} + overlap"
    return pulse(rise, fall)


def source(name, points):
    lines = [f"v{name} {name}_src 0 pwl(0 0"]
    lines += [f"+ {p}" for p in points]
    lines[-1] += ")"
    return "\n".join(lines)


def text():
    out = [HEAD]
    out += [f"r{k} src{k} in{k} 1k" for k in range(SLOTS)]
    out.append("rref src_ref in_ref 1k")
    out.append(BODY)

    out.append("* logic inputs through 100 ohm; smp follows the logic supply up while it tracks")
    out.append("vwake wake_src 0 pwl(0 0 {wake_at} 0 {wake_at + edge} {vddd})")
    smp = ["0 {supply_start * vddd} {supply_ramp} {vddd}"]
    smp += [f"{{hold_{f}}} {{vddd}} {{hold_{f} + edge}} 0 {{end_{f}}} 0 {{end_{f} + edge}} {{vddd}}"
            for f in FRAMES]
    out.append("vsmp smp_src 0 pwl(" + smp[0])
    out += [f"+ {p}" for p in smp[1:]]
    out[-1] += ")"
    out.append(source("sel_ref", [pulse(f"select_{f}", f"end_{f}") for f in FRAMES]))
    for k in range(SLOTS):
        out.append(source(f"sel{k}", [select_points(k, f) for f in FRAMES]))

    out.append("")
    out.append("* markers for the measurement, driving nothing")
    out.append("vtrig trig 0 pwl(0 0 {wake_at - 26n} 0 {wake_at - 25n} {vddd} "
               "{wake_at + 25n} {vddd} {wake_at + 26n} 0)")
    out.append(source("valid", [pulse(f"slot_{f}", f"end_{f}") for f in FRAMES]).replace(
        "vvalid valid_src", "vvalid valid"))
    out.append("")
    for name in ["wake", "smp", "sel_ref"] + [f"sel{k}" for k in range(SLOTS)]:
        out.append(f"r{name} {name}_src {name} 100")
    return "\n".join(out) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent.parent / "benches/frame_sources.spice"
    target.write_text(text())


if __name__ == "__main__":
    main()
