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
MAX_STEP_PS = 50
EDGE_NS = 6
PRESET_NS = 0.5

# One search: (figure, read, pin, from, to, hold). Pins: 1 address, 2 data,
# 3 WEN, 4 CEN. An address of 1 is word 10 (1010) and 0 is word 5 (0101).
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
            ("hold_cen_ns", 0, 4, 0, 1, 1)],
}

# Row figures, each the worst of its searches
WORST = {
    "address": {"setup_address_ns": ["write_setup_address_ns", "read_setup_address_ns"],
                "hold_address_ns": ["write_hold_address_ns", "read_hold_address_ns"]},
    "data": {},
    "wen": {"setup_wen_ns": ["write_setup_wen_ns", "read_setup_wen_ns"],
            "hold_wen_ns": ["write_hold_wen_ns", "read_hold_wen_ns"]},
    "cen": {},
}

ROWS = (5, 10)
COLUMN_ROWS = [row for row in range(16) if row not in ROWS]
LATCHES = ["cen", "wen", "a0", "a1", "a2", "a3", "d0"]
LATCH_OUTPUTS = ["cenl", "wenl", "al0", "al1", "al2", "al3", "dl0"]

CIRCUIT = [f".include {ROOT}/spice/test_mux.spice",
           f".include {ROOT}/benches/row_loads.spice",
           f".include {ROOT}/benches/setup_hold.spice"]


class BenchError(Exception):
    """A start state off its forced values, or a bench called wrongly."""


# ---------------------------------------------------------------
# Start state
# ---------------------------------------------------------------
def storage_pairs():
    """Every cell's (Q, QB), stored value alternating by row in column 0 and
    by column in rows 5 and 10."""
    pairs = [(f"qc{row}", f"qbc{row}", row % 2 == 0) for row in COLUMN_ROWS]
    for row in ROWS:
        pairs += [(f"q{row}_{column}", f"qb{row}_{column}", column % 2 == 0) for column in range(16)]
    return pairs


def start_deck():
    lines = [RULE, "* Cells forced to their stored values for the operating point", RULE]
    for q, qb, bit in storage_pairs():
        high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines.append(f".ic v({q})={high} v({qb})={low}")

    # A plain op ignores .ic, so the operating point is that of a short
    # transient, which holds each forced node and then lets it go
    lines += ["", ".control", "tran 1p 2p", "wrnodev start.ic", ".endc", ".end"]
    return lines


def check_start(env):
    """Every storage pair of the saved state within 10% of its rails."""
    path = os.path.join(env["dir"], "start.ic")
    saved = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.ic v\((\S+)\) = (\S+)$", line.strip())
            if match:
                saved[match.group(1).lower()] = float(match.group(2))
    wrong = []
    for q, qb, bit in storage_pairs():
        high, low = (q, qb) if bit else (qb, q)
        if saved.get(high, 0) < 0.9 * env["vdd"] or saved.get(low, env["vdd"]) > 0.1 * env["vdd"]:
            wrong.append(q)
    if wrong:
        raise BenchError(f"start: {len(wrong)} cells not at their forced values ({', '.join(wrong[:4])}); see start.log")
    return len(storage_pairs())


# ---------------------------------------------------------------
# Search
# ---------------------------------------------------------------
def vector(name, values):
    return f"compose {name} values " + " ".join(str(value) for value in values)


def search_deck(group):
    searches = SEARCHES[group]
    pairs = storage_pairs()
    side_a = [q for q, _, _ in pairs] + LATCH_OUTPUTS
    side_b = [qb for _, qb, _ in pairs] + [f"xlatch_{latch}.x" for latch in LATCHES]
    saved = ["clk"] + [f"wl{row}" for row in range(16)] + [f"rwl{row}" for row in range(16)]
    saved += side_a + side_b

    lines = [RULE, "* Operating point saved by the start run", RULE,
             ".include start.ic", "",
             ".control",
             "save " + " ".join(saved),
             "set side_a = ( " + " ".join(side_a) + " )",
             "set side_b = ( " + " ".join(side_b) + " )",
             "",
             "let low = 0.1 * vdd_c",
             "let half = 0.5 * vdd_c",
             "let high = 0.9 * vdd_c",
             f"let edge = {EDGE_NS}e-9",
             f"let preset = {PRESET_NS}e-9",
             f"let steps = {STEPS}",
             "let pushout = 50e-12",
             f"let searches = {len(searches)}",
             f"let pairs = {len(side_a)}",
             vector("read_of", [search[1] for search in searches]),
             vector("pin_of", [search[2] for search in searches]),
             vector("from_of", [search[3] for search in searches]),
             vector("to_of", [search[4] for search in searches]),
             vector("hold_of", [search[5] for search in searches])]
    lines += SEARCH_LOOP.format(max_step=MAX_STEP_PS).splitlines()
    for index, search in enumerate(searches):
        lines += [f"let {search[0]} = result_of[{index}]", f"echo \"{search[0]} = $&{search[0]}\""]
    lines += ["end", ".endc", ".end"]
    return lines


# The moving pin goes from its from value to its to value at the trial
# time. Every pin first leaves the saved state for its search's start
# values at the preset time, while CLK is low and the latches are open.
# A correct write leaves the column-0 cell of word 10 at 0 and that of
# word 5 at 1, and a correct read leaves both alone. In both, only the
# selected WL or RWL rises above 10% of VDD, since a half-changed address
# selects a third row, and it reaches 50% at most 50 ps later than with
# the pin moved at the correct end.
SEARCH_LOOP = r"""
* Every variable is made in the const plot before the first run, since
* one first made after a tran belongs to that run's plot and is destroyed
* with it
let result_of = vector(searches)
let decided_of = vector(searches)
let search = 0
let reading = 0
let pin = 0
let good = 0
let bad = 0
let decided = 0
let word_from = 0
let d_from = 0
let wen_from = 0
let cen_from = 0
let word_to = 0
let d_to = 0
let wen_to = 0
let cen_to = 0
let t_start = 0
let run = 0
let trial = 0
let t_move = 0
let t_a = 0
let t_d = 0
let t_wen = 0
let t_cen = 0
let odd_from = 0
let odd_to = 0
let even_from = 0
let even_to = 0
let t_move2 = 0
let storage_pairs = 0
let pair = 0
let apart = 0
let wl_other = 0
let rwl_other = 0
let peak = 0
let selected_peak = 0
let t_selected = 0
let t_reference = 0
let q_word5 = 0
let q_word10 = 0
let correct = 0
let search = 0
while search < searches
  let reading = read_of[search]
  let pin = pin_of[search]
  let good = -2.5e-9 + 5e-9 * hold_of[search]
  let bad = 1.5e-9 - 3e-9 * hold_of[search]
  let decided = 1

  * Pins that do not move keep their start value past the end of the run
  let word_from = 1 + (pin eq 1) * (from_of[search] - 1)
  let d_from = (pin eq 2) * from_of[search]
  let wen_from = reading + (pin eq 3) * (from_of[search] - reading)
  let cen_from = (pin eq 4) * from_of[search]
  let word_to = word_from + (pin eq 1) * (to_of[search] - word_from)
  let d_to = d_from + (pin eq 2) * (to_of[search] - d_from)
  let wen_to = wen_from + (pin eq 3) * (to_of[search] - wen_from)
  let cen_to = cen_from + (pin eq 4) * (to_of[search] - cen_from)
  let t_start = preset + 100e-12

  * Run 0 is the correct end, run 1 the failing end, then bisection
  let run = 0
  while run < steps + 2
    let trial = (run eq 0) * good + (run eq 1) * bad + (run gt 1) * (good + bad) / 2
    let t_move = edge + trial
    let t_a = 30e-9 - (pin eq 1) * (30e-9 - t_move)
    let t_d = 30e-9 - (pin eq 2) * (30e-9 - t_move)
    let t_wen = 30e-9 - (pin eq 3) * (30e-9 - t_move)
    let t_cen = 30e-9 - (pin eq 4) * (30e-9 - t_move)

    * Word 5 is 0101 and word 10 is 1010, so every address pin moves
    let odd_from = vdd_c * (1 - word_from)
    let odd_to = vdd_c * (1 - word_to)
    let even_from = vdd_c * word_from
    let even_to = vdd_c * word_to
    let t_move2 = t_a + 100e-12
    alter @va0[pwl] = [ 0 0 $&preset 0 $&t_start $&odd_from $&t_a $&odd_from $&t_move2 $&odd_to ]
    alter @va1[pwl] = [ 0 $&vdd_c $&preset $&vdd_c $&t_start $&even_from $&t_a $&even_from $&t_move2 $&even_to ]
    alter @va2[pwl] = [ 0 0 $&preset 0 $&t_start $&odd_from $&t_a $&odd_from $&t_move2 $&odd_to ]
    alter @va3[pwl] = [ 0 $&vdd_c $&preset $&vdd_c $&t_start $&even_from $&t_a $&even_from $&t_move2 $&even_to ]
    let odd_from = vdd_c * d_from
    let odd_to = vdd_c * d_to
    let t_move2 = t_d + 100e-12
    alter @vd0[pwl] = [ 0 0 $&preset 0 $&t_start $&odd_from $&t_d $&odd_from $&t_move2 $&odd_to ]
    let odd_from = vdd_c * wen_from
    let odd_to = vdd_c * wen_to
    let t_move2 = t_wen + 100e-12
    alter @vwen[pwl] = [ 0 0 $&preset 0 $&t_start $&odd_from $&t_wen $&odd_from $&t_move2 $&odd_to ]
    let odd_from = vdd_c * cen_from
    let odd_to = vdd_c * cen_to
    let t_move2 = t_cen + 100e-12
    alter @vcen[pwl] = [ 0 0 $&preset 0 $&t_start $&odd_from $&t_cen $&odd_from $&t_move2 $&odd_to ]
    tran 25p 14n 0 {max_step}p uic

    * Storage pairs after the preset and before any pin moves
    let settled = (time ge 2n) * (time le 2.5n)
    let storage_pairs = 0
    let pair = 1
    while pair <= pairs
      let apart = 0
      let apart = vecmin(abs(v($side_a[$&pair]) - v($side_b[$&pair])) + 10 * (1 - settled))
      if apart ge 0.8 * vdd_c
        let storage_pairs = storage_pairs + 1
      end
      let pair = pair + 1
    end
    if storage_pairs < pairs
      echo "storage_pairs = $&storage_pairs"
      echo "Error: a storage pair was missing or less than 80% of VDD apart before the pins moved"
      quit 1
    end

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
    let t_after = vecmin(time + (selected lt half))
    let t_selected = t_after
    if t_after < 1
      let t_before = vecmax(time * (time lt t_after))
      let v_after = vecmax(selected * (time eq t_after)) + vecmin(selected * (time eq t_after))
      let v_before = vecmax(selected * (time eq t_before)) + vecmin(selected * (time eq t_before))
      let t_selected = t_before + (t_after - t_before) * (half - v_before) / (v_after - v_before)
    end
    if run = 0
      let t_reference = t_selected
    end

    let q_word5 = v(q5_0)[length(time) - 1]
    let q_word10 = v(q10_0)[length(time) - 1]
    let correct = (q_word5 gt high) * (wl_other lt low) * (rwl_other lt low)
    let correct = correct * (selected_peak gt high) * (t_selected le t_reference + pushout)
    if reading = 1
      let correct = correct * (q_word10 gt high)
    else
      let correct = correct * (q_word10 lt low)
    end
    echo "search $&search run $&run pin at $&trial s: word 10 bit 0 $&q_word10 V, word 5 bit 0 $&q_word5 V, selected line at 50% $&t_selected s, other WL $&wl_other V, other RWL $&rwl_other V, correct $&correct"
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

  * Setup is counted before the edge and hold after it
  let result_of[search] = 1e9 * good * (2 * hold_of[search] - 1)
  let decided_of[search] = decided
  let search = search + 1
end

if vecmin(decided_of) = 0
  echo "Error: a search found no correct and failing end"
  quit 1
else
"""


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    if len(sys.argv) != 2 or sys.argv[1] not in SEARCHES:
        raise BenchError(f"usage: setup_hold.py {{{','.join(SEARCHES)}}}")
    group = sys.argv[1]
    env = environment()

    # One operating point a run; every trial starts from it with uic
    run_deck(env, "start", ["Operating point of the setup and hold searches"] + CIRCUIT + start_deck(), [])
    print(f"start_cells = {check_start(env)}")

    names = [search[0] for search in SEARCHES[group]]
    values = run_deck(env, f"search_{group}", [f"Setup and hold of the {group} pins"] + CIRCUIT + search_deck(group),
                      names)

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
