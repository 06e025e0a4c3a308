#!/usr/bin/env python3
# ---------------------------------------------------------------
# stimulus.py: types out the whole-core benches
# ---------------------------------------------------------------
"""Writes the whole-core decks (function, read_access, write_time, power
and march_cm) from lists of operations. Every deck drives the core's pins
from PWL sources through 50 ohm with 100 ps edges, at 50 MHz, with TM low
and the T_ pins at the engine's reset levels, except march_cm, where TM is
high and the engine's mapped netlist drives the T_ pins."""

import os

WORDS = 16
BITS = 16
ADDRESS_BITS = 4

PERIOD_NS = 20.0
FIRST_RISE_NS = 20.0

# Inputs move with CLK's falling edge, on the same two corners, so that
# the solver restarts its short steps once a cycle there. The write_time
# deck keeps the former 8 ns and its own corners.
SETUP_NS = 10.0
FORMER_SETUP_NS = 8.0
EDGE_NS = 0.1
SOURCE_OHM = 50
LOAD_FF = 10
SAMPLE_NS = 19.0
RAMP_START_NS = 1.0
RAMP_NS = 5.0

# Transient step and ceiling: idle stretches take large steps
STEP_NS = 0.05
MAX_STEP_NS = 2.0

# The function bench reads logic levels alone, so its steps are held to a
# truncation-error tolerance of 10 against the default 7, for a tenth
# fewer iterations. At 14, SAE's peak read up to 0.2 V above VDD on the
# coarser steps. Every bench that reads a time keeps the default.
FUNCTION_TRTOL = 10

HERE = os.path.dirname(os.path.abspath(__file__))


def checkerboard(word):
    """Word of the physical checkerboard: cell (row, column) holds (row + column) mod 2."""
    return 0xAAAA if word % 2 == 0 else 0x5555


def invert(data):
    return data ^ 0xFFFF


class Operation:
    def __init__(self, kind, address, data=None):
        self.kind = kind
        self.address = address
        self.data = data


def write(address, data):
    return Operation("write", address, data)


def read(address, expected):
    return Operation("read", address, expected)


def rise_ns(cycle):
    """Rising clock edge of a 0-based cycle."""
    return FIRST_RISE_NS + cycle * PERIOD_NS


def pin_levels(operation, previous):
    """Logic level of each input pin during an operation."""
    levels = {}
    levels["CEN"] = 0
    levels["WEN"] = 0 if operation.kind == "write" else 1
    for bit in range(ADDRESS_BITS):
        levels[f"A{bit}"] = (operation.address >> bit) & 1
    data = operation.data if operation.kind == "write" else previous
    for bit in range(BITS):
        levels[f"D{bit}"] = (data >> bit) & 1
    return levels, data


def level_text(level):
    return "{vdd}" if level else "0"


def pwl(changes):
    """PWL text from (time_ns, level) pairs, each change taking EDGE_NS."""
    points = ["0 0"]
    current = 0
    for time, level in changes:
        if level == current:
            continue
        points.append(f"{time:.3f}n {level_text(current)}")
        points.append(f"{time + EDGE_NS:.3f}n {level_text(level)}")
        current = level
    return "pwl(" + " ".join(points) + ")"


def clock_lines(cycles):
    clock = []
    for cycle in range(cycles):
        clock.append((rise_ns(cycle) - EDGE_NS / 2, 1))
        clock.append((rise_ns(cycle) + PERIOD_NS / 2 - EDGE_NS / 2, 0))
    return [f"Vclk  clk_source  0 {pwl(clock)}", f"Rclk  clk_source  clk  {SOURCE_OHM}"]


def source_lines(operations, setup=SETUP_NS):
    """Clock and input sources, each through its 50 ohm resistor."""
    changes = {}
    previous = 0
    for cycle, operation in enumerate(operations):
        levels, previous = pin_levels(operation, previous)
        when = rise_ns(cycle) - setup
        if setup == PERIOD_NS / 2:
            # On the corners of CLK's falling edge itself
            when -= EDGE_NS / 2
        for pin, level in levels.items():
            changes.setdefault(pin, []).append((when, level))

    lines = clock_lines(len(operations))
    for pin, pin_changes in changes.items():
        net = pin.lower()
        lines.append(f"V{net:<4} {net}_source 0 {pwl(pin_changes)}")
        lines.append(f"R{net:<4} {net}_source {net} {SOURCE_OHM}")
    return lines


def input_pins():
    pins = ["clk", "cen", "wen"] + [f"a{bit}" for bit in range(ADDRESS_BITS)]
    return pins + [f"d{bit}" for bit in range(BITS)]


def wrap(first, words):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 90:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def test_pins():
    return ["t_cen", "t_wen"] + [f"t_a{bit}" for bit in range(ADDRESS_BITS)] + ["t_d"]


# Engine outputs as its reset leaves them, and the pins while the engine
# has the core: no access, address and data 0
ENGINE_RESET = {"t_cen": "vdd", "t_wen": "vdd"}
IDLE_PINS = {"cen": "vdd", "wen": "vdd"}


def core_lines(test=False):
    """Core and its output loads. With test, TM is high and the engine's
    nets drive the T_ pins, otherwise TM is low and they sit at reset."""
    if test:
        pins = ["clk"] + [IDLE_PINS.get(pin, "0") for pin in input_pins()[1:]]
        select = ["vdd"] + test_pins()
    else:
        pins = input_pins()
        select = ["0"] + [ENGINE_RESET.get(pin, "0") for pin in test_pins()]
    lines = wrap("Xcore", pins + select + [f"q{bit}" for bit in range(BITS)]
                 + ["vdd", "vdda", "0", "ninecell_core"])
    lines += [f"Cload_q{bit} q{bit} 0 {LOAD_FF}f" for bit in range(BITS)]
    return lines


def cell_node(row, column, node):
    return f"xcore.xarray.xcell_{row}_{column}.{node}"


def checkerboard_ic():
    """Explicit start of every cell in the checkerboard."""
    lines = []
    for row in range(WORDS):
        entries = []
        for column in range(BITS):
            bit = (checkerboard(row) >> column) & 1
            entries.append(f"v({cell_node(row, column, 'q')})={'{vdd}' if bit else '0'}")
            entries.append(f"v({cell_node(row, column, 'qb')})={'0' if bit else '{vdd}'}")
        lines.append(".ic " + " ".join(entries))
    return lines


def preamble(title, banner, ramp, bypass, includes=()):
    lines = [title,
             "* ---------------------------------------------------------------",
             f"* {banner}",
             "* ---------------------------------------------------------------",
             "* Generated by stimulus.py.",
             ".include spice/array.spice",
             ".include spice/ninecell_core.spice"]
    lines += [f".include {path}" for path in includes]
    if bypass:
        lines += ["", "* Devices whose terminals have not moved keep their last evaluation",
                  ".option bypass=1"]
    lines += ["", "* Supplies"]
    if ramp:
        supply = f"pwl(0 0 {RAMP_START_NS}n 0 {RAMP_START_NS + RAMP_NS}n {{vdd}})"
    else:
        supply = "{vdd}"
    return lines + [f"Vvdd  vdd  0 {supply}", f"Vvdda vdda 0 {supply}"]


def header(title, banner, operations, ramp, bypass=False, setup=SETUP_NS):
    lines = preamble(title, banner, ramp, bypass)
    lines += ["", "* Clock and inputs through 50 ohm"]
    lines += source_lines(operations, setup)
    lines += ["", "* Core with TM low, and output loads"]
    lines += core_lines()
    return lines


# The engine takes the release of RST_N through two registers on falling
# edges, enters its run on the third and issues its first access on the
# fourth, so the first access is captured by the rise of cycle 4. RST_N
# rises in the middle of the first high phase, well away from every edge.
ENGINE_START_CYCLES = 4
RESET_RELEASE_NS = FIRST_RISE_NS + PERIOD_NS / 4


def engine_outputs():
    return ["bist_done", "bist_pass"] + [f"bist_fail_addr{bit}" for bit in range(ADDRESS_BITS)]


def test_header(title, banner, cycles):
    lines = preamble(title, banner, ramp=True, bypass=False, includes=["spice/march_cm_mapped.spice"])
    lines += ["", "* Clock and RST_N through 50 ohm",
              *clock_lines(cycles),
              f"Vrst_n rst_n_source 0 pwl(0 0 {RESET_RELEASE_NS:.3f}n 0 "
              f"{RESET_RELEASE_NS + EDGE_NS:.3f}n {{vdd}})",
              f"Rrst_n rst_n_source rst_n {SOURCE_OHM}",
              "", "* Engine on the T_ pins"]
    lines += wrap("Xengine clk rst_n", [f"q{bit}" for bit in range(BITS)] + test_pins()
                  + engine_outputs() + ["vdd", "0", "march_cm_mapped"])
    lines += ["", "* Core with TM high and its own pins idle, and output loads"]
    lines += core_lines(test=True)
    return lines


# The transient takes steps of up to MAX_STEP_NS, too coarse for the 10%
# crossing of Q and for the read path before it, so a source on a node of
# its own puts a breakpoint every step_ps from the CLK edge at the pin to
# just past the 6 ns limit of read access. At 20 ps the read_access bench
# took 3.5 times as long as on its own steps. At 100 and 200 ps read access
# at ff, 1.35 V, -40 C came out 0.7% and 0.9% late, so it takes 50 ps.
GRID_PS = 50
GRID_START_NS = -0.1
GRID_STOP_NS = 6.1


def grid_lines(cycles, step_ps=GRID_PS):
    corners = []
    count = int(round((GRID_STOP_NS - GRID_START_NS) * 1000 / step_ps))
    for cycle in cycles:
        start = rise_ns(cycle) + GRID_START_NS
        corners += [f"{start + index * step_ps / 1000:.3f}n {index % 2}m" for index in range(count + 1)]
    lines = ["", "* Time grid through the measured reads"]
    lines += wrap("Vgrid grid 0 pwl(0 0", corners)
    lines[-1] += ")"
    return lines + ["Rgrid grid 0 1meg"]


def stop_ns(operations, after=PERIOD_NS):
    return rise_ns(len(operations) - 1) + after


def tran_line(stop, max_step=MAX_STEP_NS):
    return f"tran {STEP_NS}n {stop:.3f}n 0 {max_step}n uic"


def read_checks(operations):
    """Counts read bits within 10% of the expected rail at the end of each read cycle.

    A bit counts only in a cycle in which SAE rose above 90% of VDD, because
    the output stage holds Q when no read takes place."""
    lines = ["let bits_correct = 0", "let bits_read = 0", "let reads_sensed = 0"]
    for cycle, operation in enumerate(operations):
        if operation.kind != "read":
            continue
        start, at = rise_ns(cycle), rise_ns(cycle) + SAMPLE_NS
        sensed = f"sae_c{cycle}"
        lines += [f"let {sensed} = 0",
                  f"meas tran {sensed}_peak max v(xcore.sae) from={start:.3f}n to={at:.3f}n",
                  f"let {sensed} = ({sensed}_peak gt 0.9*vdd_c)",
                  f"let reads_sensed = reads_sensed + {sensed}"]
        for bit in range(BITS):
            name = f"q{bit}_c{cycle}"
            expected = (operation.data >> bit) & 1
            lines.append(f"meas tran {name} find v(q{bit}) at={at:.3f}n")
            if expected:
                lines.append(f"let bits_correct = bits_correct + {sensed} * ({name} gt 0.9*vdd_c)")
            else:
                lines.append(f"let bits_correct = bits_correct + {sensed} * ({name} lt 0.1*vdd_c)")
            lines.append("let bits_read = bits_read + 1")
    lines.append("echo \"reads_sensed = $&reads_sensed\"")
    return lines


def function_operations():
    operations = [write(word, checkerboard(word)) for word in range(WORDS)]
    for word in range(WORDS):
        operations.append(read(word, checkerboard(word)))
        operations.append(write(word, invert(checkerboard(word))))
    operations += [read(word, invert(checkerboard(word))) for word in range(WORDS)]
    return operations


def march_operations():
    """March C-: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)."""
    zeros, ones = 0x0000, 0xFFFF
    up = list(range(WORDS))
    down = up[::-1]
    operations = [write(word, zeros) for word in up]
    for order, before, after in ((up, zeros, ones), (up, ones, zeros),
                                 (down, zeros, ones), (down, ones, zeros)):
        for word in order:
            operations += [read(word, before), write(word, after)]
    operations += [read(word, zeros) for word in up]
    return operations


def counting_deck(lines, operations, figure, max_step=MAX_STEP_NS, trtol=None, saves=()):
    if trtol:
        lines += ["", "* Looser truncation error than the default 7: the bench reads logic",
                  "* levels alone, 1 ns before each next edge",
                  f".option trtol={trtol}"]
    lines += ["", ".csparam vdd_c = {vdd}", "", ".control",
              "save v(xcore.sae) " + " ".join([f"v(q{bit})" for bit in range(BITS)] + list(saves)),
              tran_line(stop_ns(operations), max_step), ""]
    lines += read_checks(operations)
    lines += ["", f"echo \"bits_read = $&bits_read\""]
    lines += figure
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def function_deck():
    operations = function_operations()
    lines = header("ninecell function: checkerboard and inverse from power-up",
                   "function.sp: checkerboard, read-and-invert, read back",
                   operations, ramp=True, bypass=True)
    return counting_deck(lines, operations, ["echo \"bits_correct = $&bits_correct\""],
                         trtol=FUNCTION_TRTOL)


MARCH_READS = 5 * WORDS


def engine_checks(at_ns):
    """The engine's verdict when it has ended, each output read as a logic level."""
    lines = ["", "* Engine verdict"]
    for net in engine_outputs():
        lines += [f"let {net}_v = 0", f"meas tran {net}_v find v({net}) at={at_ns:.3f}n",
                  f"let {net} = ({net}_v gt 0.5*vdd_c)"]
    lines.append("let bist_fail_addr = " + " + ".join(
        f"{1 << bit} * bist_fail_addr{bit}" for bit in range(ADDRESS_BITS)))
    lines += ["let failures = bits_read - bits_correct",
              f"let march_ok = (failures eq 0) * (reads_sensed eq {MARCH_READS}) * bist_done * bist_pass",
              "echo \"bist_done = $&bist_done\"", "echo \"bist_pass = $&bist_pass\"",
              "echo \"bist_fail_addr = $&bist_fail_addr\"", "echo \"failures = $&failures\"",
              "echo \"march_ok = $&march_ok\""]
    return lines


# The March C- deck keeps the solver settings of its recorded run. The
# engine raises BIST_DONE on the second falling edge after its last
# access, so the run ends at the next rise.
def march_deck():
    idle = Operation("idle", None)
    operations = [idle] * ENGINE_START_CYCLES + march_operations() + [idle]
    lines = test_header("ninecell march_cm: transistor-level March C- run by the engine",
                        "march_cm.sp: March C- from the engine on the transistor-level core",
                        len(operations))
    done_ns = stop_ns(operations) - 1
    return counting_deck(lines, operations, engine_checks(done_ns), max_step=0.5,
                         saves=[f"v({net})" for net in engine_outputs()])


def void_unless(flag, reason):
    """Quits ngspice with an error, and so voids the run, when a 0/1 check is not met."""
    return [f"if {flag} lt 1", f"  echo \"Error: {reason}\"", "  quit 1", "end"]


def split_line(row, column, name):
    """Storage-pair difference Q - QB of one cell as a vector."""
    q, qb = cell_node(row, column, "q"), cell_node(row, column, "qb")
    return f"let {name} = v({q}) - v({qb})"


def state_check(split, at_ns, expect_one, name):
    """0/1 figure: the storage pair is apart by 80% of VDD in the expected direction.

    The figure is set to 0 first, so a node or measure that is missing leaves it 0."""
    sign = "" if expect_one else "-"
    return [f"let {name} = 0",
            f"meas tran {name}_split find {split} at={at_ns}",
            f"let {name} = ({sign}{name}_split gt 0.8*vdd_c)"]


READ_WORD = 15
READ_DATA = 0x5555


def read_access_operations():
    return [read(READ_WORD, READ_DATA),
            write(READ_WORD, invert(READ_DATA)), read(READ_WORD, invert(READ_DATA)),
            write(READ_WORD, READ_DATA), read(READ_WORD, READ_DATA)]


# The last two reads, measured by measure.access (--reads 3 5)
READ_ACCESS_CYCLES = (2, 4)


def read_access_deck():
    operations = read_access_operations()
    lines = header("read_access", "read_access.sp: clock to data, last two of five operations",
                   operations, ramp=False, bypass=True)
    lines += ["", "* Cells start in the checkerboard"]
    lines += checkerboard_ic()
    lines += grid_lines(READ_ACCESS_CYCLES)
    lines += ["", ".csparam vdd_c = {vdd}", "", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(clk) v(xcore.rwl15) v(xcore.rbl0) v(xcore.rbl1) v(xcore.rrbl) v(xcore.sae) "
              + " ".join(f"v(q{bit})" for bit in range(BITS))
              + " " + " ".join(f"v({cell_node(READ_WORD, column, node)})"
                               for column in range(BITS) for node in ("q", "qb")),
              tran_line(stop_ns(operations, after=PERIOD_NS / 2 + 4)), ""]
    lines += ["* Start state of the measured word, counted pair by pair"]
    lines.append("let start_pairs = 0")
    for column in range(BITS):
        bit = (checkerboard(READ_WORD) >> column) & 1
        lines.append(split_line(READ_WORD, column, f"split_{column}"))
        lines += state_check(f"split_{column}", "2n", bit, f"start_{column}")
        lines.append(f"let start_pairs = start_pairs + start_{column}")
    lines += [f"let start_ok = (start_pairs eq {BITS})",
              "echo \"start_pairs = $&start_pairs\"", "echo \"start_ok = $&start_ok\""]
    lines += void_unless("start_ok", "the measured word did not start in its checkerboard state")
    lines += ["", "* Waveforms for the access measurement",
              "let clk = v(clk)"]
    lines += [f"let q{bit} = v(q{bit})" for bit in range(BITS)]
    lines += ["wrdata read_access.dat clk " + " ".join(f"q{bit}" for bit in range(BITS)),
              "", "* Read path of the last read, for the datasheet",
              "let rwl = v(xcore.rwl15)", "let rbl_high = v(xcore.rbl0)",
              "let rbl_low = v(xcore.rbl1)", "let rrbl = v(xcore.rrbl)", "let sae = v(xcore.sae)",
              "wrdata read_path.dat clk rwl rbl_high rbl_low rrbl sae q0 q1",
              ".endc", ".end", ""]
    return "\n".join(lines)


WRITE_ROW = 15
WRITE_COLUMN = 15


def write_time_operations():
    start = checkerboard(WRITE_ROW)
    return [write(WRITE_ROW, invert(start)), write(WRITE_ROW, start)]


# The run ends 12 ns after the second write's edge, past the hold check 2 ns
# after WL falls (about 8 ns after the edge at ss, 1.35 V, -40 C)
WRITE_STOP_NS = 12


def write_time_deck():
    operations = write_time_operations()
    start_bit = (checkerboard(WRITE_ROW) >> WRITE_COLUMN) & 1
    wl = f"v(xcore.wl{WRITE_ROW})"
    q, qb = cell_node(WRITE_ROW, WRITE_COLUMN, "q"), cell_node(WRITE_ROW, WRITE_COLUMN, "qb")
    # Former settings and input timing: bypass, a 2 ns cap or inputs moving
    # with CLK's fall each moved a flip by 1 to 14%
    lines = header("write_time", "write_time.sp: WL rise to flip, far row and column",
                   operations, ramp=False, setup=FORMER_SETUP_NS)
    lines += ["", "* Cells start in the checkerboard"]
    lines += checkerboard_ic()
    lines += ["", ".csparam vdd_c = {vdd}", "", ".control",
              f"save {wl} v({q}) v({qb})",
              tran_line(stop_ns(operations, after=WRITE_STOP_NS), max_step=0.5), ""]
    lines += [split_line(WRITE_ROW, WRITE_COLUMN, "split"), "", "* Start state"]
    lines += state_check("split", "2n", start_bit, "start_ok")
    lines += ["echo \"start_ok = $&start_ok\""]
    lines += void_unless("start_ok", "the written cell did not start in its checkerboard state")
    lines += ["", "* Both flips, each against the state the cell holds"]
    for number in (1, 2):
        direction = "rise" if (start_bit == 0) == (number == 1) else "fall"
        lines += [f"meas tran wl_rise{number} when {wl}=0.5*vdd_c rise={number}",
                  f"meas tran cross{number} when split=0 {direction}=1 from=$&wl_rise{number}",
                  f"let flip{number} = (cross{number} - wl_rise{number}) * 1e9",
                  f"meas tran wl_fall{number} when {wl}=0.5*vdd_c fall={number}"]
    lines += ["let t_flip_ns = flip1", "if flip2 gt flip1", "  let t_flip_ns = flip2", "end",
              "echo \"t_flip1_ns = $&flip1\"", "echo \"t_flip2_ns = $&flip2\"",
              "echo \"t_flip_ns = $&t_flip_ns\"", "",
              "* Cell state 2 ns after each WL falls"]
    for number in (1, 2):
        expect_one = (start_bit == 0) == (number == 1)
        lines.append(f"let held_at{number} = wl_fall{number} + 2e-9")
        lines += state_check("split", f"$&held_at{number}", expect_one, f"held{number}")
    lines += ["let state_held = held1 * held2", "echo \"state_held = $&state_held\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def power_operations():
    operations = []
    for index in range(5):
        operations.append(write(8 + 2 * index, invert(checkerboard(8 + 2 * index))))
        operations.append(read(index, checkerboard(index)))
    return operations


POWER_SKIP_CYCLES = 2


def power_deck():
    operations = power_operations()
    lines = header("power", "power.sp: supply power, reads and writes alternating",
                   operations, ramp=False, bypass=True)
    lines += ["", "* Cells start in the checkerboard"]
    lines += checkerboard_ic()
    start = rise_ns(POWER_SKIP_CYCLES) - SETUP_NS
    stop = start + (len(operations) - POWER_SKIP_CYCLES) * PERIOD_NS
    lines += ["", ".csparam vdd_c = {vdd}", "", ".control",
              "save i(vvdd) i(vvdda) v(xcore.sae) " + " ".join(f"v(q{bit})" for bit in range(BITS)),
              tran_line(stop_ns(operations)), "",
              f"* Whole cycles from cycle {POWER_SKIP_CYCLES + 1}",
              f"meas tran vdd_current avg i(vvdd) from={start:.3f}n to={stop:.3f}n",
              f"meas tran vdda_current avg i(vvdda) from={start:.3f}n to={stop:.3f}n",
              "let supply_mw = -(vdd_current + vdda_current) * vdd_c * 1e3",
              "let vdda_mw = -vdda_current * vdd_c * 1e3",
              "echo \"supply_mw = $&supply_mw\"", "echo \"vdda_mw = $&vdda_mw\"", ""]
    lines += read_checks(operations)
    lines += ["echo \"bits_correct = $&bits_correct\"", ".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {
    "function.sp": function_deck,
    "read_access.sp": read_access_deck,
    "write_time.sp": write_time_deck,
    "power.sp": power_deck,
    "march_cm.sp": march_deck,
}


if __name__ == "__main__":
    for name, make in DECKS.items():
        with open(os.path.join(HERE, name), "w") as handle:
            handle.write(make())
