#!/usr/bin/env python3
# ---------------------------------------------------------------
# setup_hold.py: setup and hold search of one pin group
# ---------------------------------------------------------------
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.ngspice import SimulationError, environment, run_deck  # noqa: E402

RULE = "* " + "-" * 63

STEPS = 8
STEP_PS = 25
MAX_STEP_PS = 50
EDGE_NS = 6
STOP_NS = 14
PRESET_NS = 0.5
PRESET_STOP_NS = 3
RAMP_NS = 0.1
LEAD_NS = 0.3

# One search: (figure, read, pin, from, to, hold). Pins: 1 address, 2 data,
# 3 WEN, 4 CEN, 5 TM, 6 T_D. An address of 1 is word 10 (1010) and 0 is
# word 5 (0101).
SEARCHES = {
    "address": [("write_setup_address_ns", 0, 1, 0, 1, 0),
                ("write_hold_address_ns", 0, 1, 1, 0, 1),
                ("read_setup_address_ns", 1, 1, 0, 1, 0),
                ("read_hold_address_ns", 1, 1, 1, 0, 1)],
    "data": [("setup_data_ns", 0, 2, 1, 0, 0),
             ("hold_data_ns", 0, 2, 0, 1, 1)],
    "wen": [("write_setup_wen_ns", 0, 3, 1, 0, 0),
            ("write_hold_wen_ns", 0, 3, 0, 1, 1),
            ("read_setup_wen_ns", 1, 3, 0, 1, 0),
            ("read_hold_wen_ns", 1, 3, 1, 0, 1)],
    "cen": [("setup_cen_ns", 0, 4, 1, 0, 0),
            ("hold_cen_ns", 0, 4, 0, 1, 1),
            ("setup_tm_ns", 0, 5, 0, 1, 0),
            ("hold_tm_ns", 0, 5, 1, 0, 1)],
    "t_data": [("setup_t_data_ns", 0, 6, 1, 0, 0)],
    "t_data_rise": [("setup_t_data_rise_ns", 0, 6, 0, 1, 0)],
}

# Groups that write a 1, into a word-10 cell that starts at 0
WRITES_ONE = ("t_data_rise",)
TM_PIN = 5
T_DATA_PIN = 6

# The access under test, a write of 0 to or a read of word 10. In the TM
# and T_D searches the engine's outputs make it, and every pin is set
# the other way, so that a TM edge moves every latch.
WORDS = {0: 5, 1: 10}
PIN_NAMES = {1: "address", 2: "data", 3: "wen", 4: "cen"}
IDLE = {"address": 5, "data": 1, "wen": 1, "cen": 1}
ENGINE_RESET = {"address": 0, "data": 0, "wen": 1, "cen": 1}

# Row figures, each the worst of its searches
WORST = {
    "address": {"setup_address_ns": ["write_setup_address_ns", "read_setup_address_ns"],
                "hold_address_ns": ["write_hold_address_ns", "read_hold_address_ns"]},
    "data": {},
    "wen": {"setup_wen_ns": ["write_setup_wen_ns", "read_setup_wen_ns"],
            "hold_wen_ns": ["write_hold_wen_ns", "read_hold_wen_ns"]},
    "cen": {},
    "t_data": {},
    "t_data_rise": {},
}

ROWS = (5, 10)
COLUMN_ROWS = [row for row in range(16) if row not in ROWS]
LATCHES = ["cen", "wen", "a0", "a1", "a2", "a3", "d0"]
LATCH_OUTPUTS = ["cenl", "wenl", "al0", "al1", "al2", "al3", "dl0"]

LINES = ["clk"] + [f"wl{row}" for row in range(16)] + [f"rwl{row}" for row in range(16)]

CIRCUIT = [f".include {ROOT}/benches/row_loads.spice",
           f".include {ROOT}/benches/setup_hold.spice"]

# T_D straight from its source, or from the kit cell that drives it in the
# engine's mapped netlist, with the other 15 data latches' engine inputs,
# T_D's wire across the columns and up to 100 um of route from the engine,
# about 140 fF in all at ss
T_D_DRIVER = "sky130_fd_sc_hd__buf_8"
T_D_DIRECT = ["Rt_d t_d_s t_d 50"]
T_D_LOADED = [
    "Rt_d t_d_s t_d_in 50",
    f"Xt_d_driver t_d_in 0 0 vdd vdd t_d {T_D_DRIVER}",
    "XT_D_GATE_N 0   t_d 0   0   sky130_fd_pr__nfet_01v8 w=18.90 l=0.15 ad=5.48 as=5.48 pd=38.38 ps=38.38",
    "XT_D_GATE_P vdd t_d vdd vdd sky130_fd_pr__pfet_01v8 w=100.80 l=0.15 ad=29.23 as=29.23 pd=202.18 ps=202.18",
    "Cwire_t_d t_d 0 10.20f",
    "Croute_t_d t_d 0 15.00f",
]


def circuit(group):
    return CIRCUIT + (T_D_LOADED if group.startswith("t_data") else T_D_DIRECT)


class BenchError(Exception):
    """A start state off its forced values, or a bench called wrongly."""


# ---------------------------------------------------------------
# Start state
# ---------------------------------------------------------------
def storage_pairs(group):
    """Every cell's (Q, QB), stored value alternating by row in column 0 and
    by column in rows 5 and 10, with the written cell of word 10 at 0 where
    the group writes a 1."""
    pairs = [(f"qc{row}", f"qbc{row}", row % 2 == 0) for row in COLUMN_ROWS]
    for row in ROWS:
        pairs += [(f"q{row}_{column}", f"qb{row}_{column}", column % 2 == 0) for column in range(16)]
    if group in WRITES_ONE:
        pairs = [(q, qb, bit and q != "q10_0") for q, qb, bit in pairs]
    return pairs


# Idle levels with CLK low and the saved write of 0 to word 10 on the pins
IDLE_LEVELS = {"xcontrol.ck": 0, "xcontrol.ckb": "{vdd}", "xcontrol.len_b": "{vdd}", "len": 0,
               "pch_b": 0, "re": 0, "we": 0, "wde": 0, "sae": 0, "cenl": 0, "wenl": 0,
               "al0": 0, "al1": "{vdd}", "al2": 0, "al3": "{vdd}", "dl0": 0}


def start_deck(group):
    lines = [RULE, "* Cells forced to their stored values for the operating point", RULE]
    for q, qb, bit in storage_pairs(group):
        high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines.append(f".ic v({q})={high} v({qb})={low}")

    # The control and the latches are held at their idle levels too, since
    # at ff, 1.95 V, -40 C gmin stepping otherwise settles with the clock
    # buffer, LEN, RE and WE near mid-rail, and nodesets did not steer it
    lines += [".ic " + " ".join(f"v({node})={value}" for node, value in IDLE_LEVELS.items())]

    # A plain op ignores .ic, so the operating point is that of a short
    # transient, which holds each forced node and then lets it go
    lines += ["", ".control", "tran 1p 2p", "wrnodev start.ic", ".endc", ".end"]
    return lines


def check_start(env, group):
    """Every storage pair of the saved state within 10% of its rails."""
    path = os.path.join(env["dir"], "start.ic")
    saved = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.ic v\((\S+)\) = (\S+)$", line.strip())
            if match:
                saved[match.group(1).lower()] = float(match.group(2))
    wrong = []
    for q, qb, bit in storage_pairs(group):
        high, low = (q, qb) if bit else (qb, q)
        if saved.get(high, 0) < 0.9 * env["vdd"] or saved.get(low, env["vdd"]) > 0.1 * env["vdd"]:
            wrong.append(q)
    if wrong:
        raise BenchError(f"start: {len(wrong)} cells not at their forced values ({', '.join(wrong[:4])}); see start.log")
    return len(storage_pairs(group))


# ---------------------------------------------------------------
# Preset of each search's start levels
# ---------------------------------------------------------------
def sources(levels, prefix, data):
    """Level of each source of one side, pins or engine, by bit."""
    volts = {f"{prefix}a{bit}": (levels["address"] >> bit) & 1 for bit in range(4)}
    volts.update({f"{prefix}{data}": levels["data"], f"{prefix}wen": levels["wen"],
                  f"{prefix}cen": levels["cen"]})
    return volts


def side_volts(pins, engine, tm):
    volts = sources(pins, "v", "d0")
    volts.update(sources(engine, "vt_", "d"))
    volts["vtm"] = tm
    return volts


def saved_volts():
    """Sources of the saved operating point, a write of 0 to word 10 from
    the pins."""
    return side_volts({"address": 10, "data": 0, "wen": 0, "cen": 0}, ENGINE_RESET, 0)


def pin_volts(search, end):
    """Level of every source at the start or the end of a search. Sources
    that do not move hold the write of 0 to word 10, or the read of it.
    Word 10 is 1010 and word 5 is 0101, so every address bit moves with
    the word."""
    _, reading, pin, start_level, end_level, _ = search
    moved = end_level if end else start_level
    access = {"address": 10, "data": 0, "wen": reading, "cen": 0}
    if pin == TM_PIN:
        return side_volts(IDLE, access, moved)
    if pin == T_DATA_PIN:
        return side_volts(IDLE, dict(access, data=moved), 1)
    name = PIN_NAMES[pin]
    access[name] = WORDS[moved] if name == "address" else moved
    return side_volts(access, ENGINE_RESET, 0)


def level(bit):
    return "$&vdd_c" if bit else "0"


def held(source, bit):
    return f"alter @{source}[pwl] = [ 0 {level(bit)} 30e-9 {level(bit)} ]"


def name_of(search):
    return search[0].removesuffix("_ns")


def preset_deck(group):
    pairs = storage_pairs(group)
    side_a = [q for q, _, _ in pairs] + LATCH_OUTPUTS
    side_b = [qb for _, qb, _ in pairs] + [f"xlatch_{latch}.x" for latch in LATCHES]
    lines = [RULE, "* Operating point saved by the start run", RULE,
             ".include start.ic", "",
             ".control",
             "save " + " ".join(LINES + side_a + side_b),
             "set side_a = ( " + " ".join(side_a) + " )",
             "set side_b = ( " + " ".join(side_b) + " )",
             "let low = 0.1 * vdd_c",
             f"let pairs = {len(side_a)}",
             "let storage_pairs = 0",
             "let pair = 0",
             "let apart = 0",
             "let line_peak = 0"]
    base = saved_volts()
    for search in SEARCHES[group]:
        volts = pin_volts(search, False)
        lines += ["", f"* {name_of(search)}"]
        for source, bit in volts.items():
            lines.append(f"alter @{source}[pwl] = [ 0 {level(base[source])} {PRESET_NS}n {level(base[source])} "
                         f"{PRESET_NS + RAMP_NS}n {level(bit)} 30e-9 {level(bit)} ]")
        lines.append(f"tran {STEP_PS}p {PRESET_STOP_NS}n 0 {MAX_STEP_PS}p uic")
        lines += PRESET_CHECK.format(name=name_of(search)).splitlines()
        lines += [f"wrnodev preset_{name_of(search)}.ic", "setplot const", "destroy all"]
    lines += [".endc", ".end"]
    return lines


# Storage pairs after the preset and before any pin moves, and no WL or
# RWL above 10% of VDD
PRESET_CHECK = r"""
let settled = (time ge 2n) * (time le 2.5n)
let storage_pairs = 0
let pair = 1
while pair <= pairs
  let apart = vecmin(abs(v($side_a[$&pair]) - v($side_b[$&pair])) + 10 * (1 - settled))
  if apart ge 0.8 * vdd_c
    let storage_pairs = storage_pairs + 1
  end
  let pair = pair + 1
end
echo "{name}_preset_pairs = $&storage_pairs"
if storage_pairs < pairs
  echo "Error: a storage pair was missing or less than 80% of VDD apart before the pins moved"
  quit 1
end
let line_peak = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line_peak = line_peak + (vecmax(v(wl$row)) ge low) + (vecmax(v(rwl$row)) ge low)
end
if line_peak > 0
  echo "Error: a WL or RWL rose in the preset"
  quit 1
end
"""


# ---------------------------------------------------------------
# Search
# ---------------------------------------------------------------
def driver_lines(search):
    """For the T_D search, the delay of T_D's driver in the reference run,
    so that the setup is also given at the core's T_D pin."""
    _, _, pin, start_level, end_level, _ = search
    if pin != T_DATA_PIN:
        return [], []
    edge = "fall" if end_level < start_level else "rise"
    measure = [f"    meas tran driver_delay trig v(t_d_in) val=$&half {edge}=1 targ v(t_d) val=$&half {edge}=1",
               "    let driver = driver_delay"]
    report = ["if driver le 0",
              "  echo \"Error: no delay of T_D's driver in the reference run\"",
              "  quit 1",
              "end",
              "let driver_ns = 1e9 * driver",
              "let pin_result = result - driver_ns",
              "echo \"t_d_driver_ns = $&driver_ns\"",
              f"echo \"{search[0].removesuffix('_ns')}_pin_ns = $&pin_result\""]
    return measure, report


def search_deck(search, group):
    _, reading, pin, _, _, hold = search
    start = pin_volts(search, False)
    end = pin_volts(search, True)
    moving = [source for source in start if start[source] != end[source]]
    measure, report = driver_lines(search)
    saves = LINES + ["q5_0", "q10_0"] + (["t_d_in", "t_d"] if measure else [])
    lines = [RULE, "* Start state of this search, saved by the preset run", RULE,
             f".include preset_{name_of(search)}.ic", "",
             ".control",
             "save " + " ".join(saves)]
    if measure:
        lines.append("let driver = 0")
    lines += ["",
              "let low = 0.1 * vdd_c",
              "let half = 0.5 * vdd_c",
              "let high = 0.9 * vdd_c",
              f"let edge = {EDGE_NS}e-9",
              f"let lead = {LEAD_NS}e-9",
              f"let stop = {STOP_NS}e-9",
              f"let steps = {STEPS}",
              "let pushout = 50e-12",
              f"let reading = {reading}",
              f"let written = {int(group in WRITES_ONE)}",
              f"let good = {-2.5 + 5 * hold}e-9",
              f"let bad = {1.5 - 3 * hold}e-9",
              ""]
    lines += ["* Pins that do not move keep their start level past the end of the run"]
    lines += [held(source, start[source]) for source in start if source not in moving]
    moves = [f"  alter @{source}[pwl] = [ 0 {level(start[source])} $&t_pin {level(start[source])} "
             f"$&t_ramp {level(end[source])} 30e-9 {level(end[source])} ]" for source in moving]
    lines += SEARCH_LOOP.format(max_step=MAX_STEP_PS, step=STEP_PS, ramp=RAMP_NS,
                                moves="\n".join(moves), reference="\n".join(measure)).splitlines()
    lines += [f"let result = {2 * hold - 1}e9 * good",
              f"echo \"{search[0]} = $&result\""]
    lines += report + [".endc", ".end"]
    return lines


# Every trial of a search starts from the search's saved state at one
# time, shortly before the search's earliest edge, since nothing moves
# before it. A start just before each trial's own edge cost 10% less but
# moved the CEN setup row at ss by one search step. Times inside a run
# count from the start, and the printed ones are absolute.
# A correct write leaves the column-0 cell of word 10 at the value written
# (0, or 1 where it started at 0) and that of word 5 at 1, and a correct
# read leaves both alone. In both, only the
# selected WL or RWL rises above 10% of VDD, since a half-changed address
# selects a third row, and it reaches 50% at most 50 ps later than with
# the pin moved at the correct end.
SEARCH_LOOP = r"""
* Every variable is made in the const plot before the first run, since
* one first made after a tran belongs to that run's plot and is destroyed
* with it
let run = 0
let trial = 0
let t_move = 0
let t_zero = 0
let t_clk = 0
let t_pin = 0
let t_ramp = 0
let t_stop = 0
let decided = 1
let wl_other = 0
let rwl_other = 0
let peak = 0
let selected_peak = 0
let t_selected = 0
let t_reference = 0
let q_word5 = 0
let q_word10 = 0
let correct = 0

* Every run starts at one time, a lead before the search's earliest edge
let t_zero = edge + bad + (good lt bad) * (good - bad)
let t_zero = t_zero - lead - (t_zero gt edge) * (t_zero - edge)
let t_clk = edge - t_zero
let t_stop = stop - t_zero
alter @vclk[pulse] = [ 0 $&vdd_c $&t_clk 100p 100p 9.9n 20n ]

* Run 0 is the correct end, run 1 the failing end, then bisection
while run < steps + 2
  let trial = (run eq 0) * good + (run eq 1) * bad + (run gt 1) * (good + bad) / 2
  let t_move = edge + trial
  let t_pin = t_move - t_zero
  let t_ramp = t_pin + {ramp}e-9
{moves}
  tran {step}p $&t_stop 0 {max_step}p uic
  let t_abs = time + t_zero

  * Wordlines other than the selected one
  let wl_other = 0
  let rwl_other = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let peak = vecmax(v(wl$row))
    if (peak > wl_other) and (reading = 1 or $row <> 10)
      let wl_other = peak
    end
    let peak = vecmax(v(rwl$row))
    if (peak > rwl_other) and (reading = 0 or $row <> 10)
      let rwl_other = peak
    end
  end

  * Selected line at 50%, or 1 s if it never gets there. The crossing is
  * interpolated between the time points on either side of it.
  if reading = 1
    let selected = v(rwl10)
  else
    let selected = v(wl10)
  end
  let selected_peak = vecmax(selected)
  let t_after = vecmin(t_abs + (selected lt half))
  let t_selected = t_after
  if t_after < 1
    let t_before = vecmax(t_abs * (t_abs lt t_after))
    let v_after = vecmax(selected * (t_abs eq t_after)) + vecmin(selected * (t_abs eq t_after))
    let v_before = vecmax(selected * (t_abs eq t_before)) + vecmin(selected * (t_abs eq t_before))
    let t_selected = t_before + (t_after - t_before) * (half - v_before) / (v_after - v_before)
  end
  if run = 0
    let t_reference = t_selected
{reference}
  end

  let q_word5 = v(q5_0)[length(time) - 1]
  let q_word10 = v(q10_0)[length(time) - 1]
  let correct = (q_word5 gt high) * (wl_other lt low) * (rwl_other lt low)
  let correct = correct * (selected_peak gt high) * (t_selected le t_reference + pushout)
  if reading = 1 or written = 1
    let correct = correct * (q_word10 gt high)
  else
    let correct = correct * (q_word10 lt low)
  end
  echo "run $&run pin at $&trial s: word 10 bit 0 $&q_word10 V, word 5 bit 0 $&q_word5 V, selected line at 50% $&t_selected s, other WL $&wl_other V, other RWL $&rwl_other V, correct $&correct"
  setplot const
  destroy all

  if run = 0 and correct = 0
    let decided = 0
    let run = steps + 2
  end
  if run = 1 and correct = 1
    let decided = 0
    let run = steps + 2
  end
  if run > 1 and run < steps + 2
    if correct = 1
      let good = trial
    else
      let bad = trial
    end
  end
  let run = run + 1
end

if decided = 0
  echo "Error: the search found no correct and failing end"
  quit 1
end

* Setup is counted before the edge and hold after it
"""


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    if len(sys.argv) != 2 or sys.argv[1] not in SEARCHES:
        raise BenchError(f"usage: setup_hold.py {{{','.join(SEARCHES)}}}")
    group = sys.argv[1]
    env = environment()

    # One operating point a run, the start of every preset
    run_deck(env, "start", ["Operating point of the setup and hold searches"] + circuit(group) + start_deck(group), [])
    print(f"start_cells = {check_start(env, group)}")

    # Each search's start levels once, then its trials from that state
    searches = SEARCHES[group]
    run_deck(env, f"preset_{group}", [f"Start levels of the {group} searches"] + circuit(group) + preset_deck(group),
             [f"{name_of(search)}_preset_pairs" for search in searches])
    values = {}
    names = []
    for search in searches:
        figures = [search[0]] + ([f"{name_of(search)}_pin_ns", "t_d_driver_ns"] if search[2] == T_DATA_PIN else [])
        values.update(run_deck(env, f"search_{name_of(search)}",
                               [f"Setup and hold search: {name_of(search)}"] + circuit(group) + search_deck(search, group),
                               figures))
        names += figures

    for name in names:
        print(f"{name} = {values[name]:.4f}")
    for row, parts in WORST[group].items():
        print(f"{row} = {max(values[part] for part in parts):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SimulationError, OSError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        sys.exit(1)
