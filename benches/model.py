#!/usr/bin/env python3
# ---------------------------------------------------------------
# model.py: model parameters from block runs, checked on the core
# ---------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.access import AccessError, access_times, settle_time  # noqa: E402
from measure.datafile import DataError, load, printed_figures  # noqa: E402
from measure.ngspice import SimulationError, environment, run_deck  # noqa: E402


def generator(folder, name):
    """Loads a netlist or deck generator of the project for its constants."""
    path = os.path.join(ROOT, folder, f"{name}.py")
    spec = importlib.util.spec_from_file_location(f"ninecell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CORE = generator("spice", "core")
ARRAY = generator("spice", "array")
STIMULUS = generator("benches", "stimulus")

WORDS = 16
BITS = 16
READ_ROW = 15
FAR_COLUMN = 15
LOAD_FF = 10
BITLINE_FF = 15
RULE = "* " + "-" * 63

STEP_PS = 20

# The decode run takes steps of up to 100 ps between edges. A source on a
# node of its own puts a breakpoint every 80 ps through each rising edge,
# and ngspice takes about four points between two breakpoints, so RE, RWL
# and the far cell flip are timed on steps of about 20 ps.
DECODE_STEP_PS = 100
GRID_PS = 80
GRID_LEAD_NS = 0.1

# The setup and hold benches run only at ss and sf in CI, so the model
# takes the setup and hold rows' own 0.5 ns limit, which CI holds at every
# corner.
SETUP_NS = 0.5
HOLD_NS = 0.5


class BenchError(Exception):
    """A logic simulation that failed or a result that could not be read."""


def section(title):
    return [RULE, f"* {title}", RULE]


def level(bit):
    return "{vdd}" if bit else "0"


def wire(net):
    value = CORE.WIRE_UM[net.upper()] * CORE.FF_PER_UM
    return f"C{net:<6} {net:<6} 0 {value:.2f}f"


def stored(row, column):
    return (STIMULUS.checkerboard(row) >> column) & 1


def cell_ic(q, qb, bit):
    return f".ic v({q})={level(bit)} v({qb})={level(not bit)}"


def ordered(q, qb, bit):
    """Storage pair with its high node first."""
    return (q, qb) if bit else (qb, q)


def pairs_check(pairs, at, name):
    """Counts storage pairs whose first node is above the second by 80% of
    VDD at one time; voids the run unless every pair counts."""
    lines = [f"let {name} = 0"]
    for index, (high, low) in enumerate(pairs):
        lines += [f"let split_{name}_{index} = v({high}) - v({low})",
                  f"let pair_{name}_{index} = 0",
                  f"meas tran pair_{name}_{index} find split_{name}_{index} at={at}",
                  f"let {name} = {name} + (pair_{name}_{index} gt 0.8*vdd_c)"]
    lines += [f"echo \"{name} = $&{name}\"",
              f"if {name} lt {len(pairs)}",
              f"  echo \"Error: {name} counted $&{name} of {len(pairs)} storage pairs apart\"",
              "  quit 1",
              "end"]
    return lines


def charge(source, start, stop, name):
    return f"meas tran {name} integ i({source}) from={start} to={stop}"


def grid_lines(windows):
    """Breakpoint source through each (start, stop) window in ns."""
    corners = []
    for start, stop in windows:
        count = int(round((stop - start) * 1000 / GRID_PS))
        corners += [f"{start + index * GRID_PS / 1000:.3f}n {index % 2}m" for index in range(count + 1)]
    lines = ["* Time grid through the measured edges"]
    line = "Vgrid grid 0 pwl(0 0"
    for corner in corners:
        if len(line) + len(corner) + 1 > 90:
            lines.append(line)
            line = "+"
        line += " " + corner
    return lines + [line + ")", "Rgrid grid 0 1meg", ""]


# ---------------------------------------------------------------
# Decode and write: latches, control, decoder, row and far column
# ---------------------------------------------------------------
READ_CYCLE = 0
WRITE_CYCLE = 1

# Grid windows from each rising edge: RE and RWL in the read, the far cell
# flip in the write (2.85 ns at ss, 1.35 V, -40 C)
DECODE_READ_NS = 2.0
DECODE_WRITE_NS = 3.5


def decode_operations():
    return [STIMULUS.read(READ_ROW, STIMULUS.checkerboard(READ_ROW)),
            STIMULUS.write(READ_ROW, STIMULUS.invert(STIMULUS.checkerboard(READ_ROW)))]


def decode_deck():
    operations = decode_operations()
    lines = ["Model block run: clock, decode and write through the periphery",
             RULE, "* model_decode.sp: CLK to RE, RE to RWL, CLK to the far cell flip", RULE,
             ".csparam vdd_c = {vdd}", ""]

    lines += section("Supplies")
    lines += ["* Periphery, array cells, the far write column and the rest",
              "Vvdd   vdd   0 {vdd}", "Vvdda  vdda  0 {vdd}", "Vcol   vcol  0 {vdd}",
              "Vload  vload 0 {vdd}", ""]

    lines += section("Pins through 50 ohm")
    lines += STIMULUS.source_lines(operations) + [""]

    lines += section("Latches, control and decoder")
    lines += ["* TM low, the engine's inputs at its reset levels",
              "Xlatch_cen cen vdd 0 len cenl vdd 0 input_latch",
              "Xlatch_wen wen vdd 0 len wenl vdd 0 input_latch"]
    lines += [f"Xlatch_a{bit} a{bit} 0 0 len al{bit} vdd 0 input_latch" for bit in range(4)]
    lines += [f"Xlatch_d{bit} d{bit} 0 0 len dl{bit} vdd 0 input_latch" for bit in range(BITS)]
    lines += ["Xcontrol clk cenl wenl done pch_b re we wde sae len vdd 0 control",
              "Xdecoder al0 al1 al2 al3 we re",
              "+ " + " ".join(f"wl{row}" for row in range(WORDS)),
              "+ " + " ".join(f"rwl{row}" for row in range(WORDS)),
              "+ vdd 0 row_decoder", ""]
    lines += [wire(net) for net in ("pch_b", "sae", "wde", "len", "re", "we", "done", "cenl", "wenl")]
    lines += [wire(f"al{bit}") for bit in range(4)]
    lines += [wire(f"dl{bit}") for bit in range(BITS)] + [""]

    lines += section(f"Row {READ_ROW} and column {FAR_COLUMN} of the array")
    lines += ["* Read bitlines sit at VDD, as their keepers hold them in a cycle",
              "* that reads 1."]
    for column in range(BITS):
        lines.append(f"Xcell_{READ_ROW}_{column} bl{column} blb{column} wl{READ_ROW} vload rwl{READ_ROW} "
                     f"q{READ_ROW}_{column} qb{READ_ROW}_{column} vdda 0 bitcell9t")
    for row in range(WORDS - 1):
        lines.append(f"Xcell_{row}_{FAR_COLUMN} bl{FAR_COLUMN} blb{FAR_COLUMN} wl{row} vload rwl{row} "
                     f"q{row}_{FAR_COLUMN} qb{row}_{FAR_COLUMN} vcol 0 bitcell9t")
    lines += ["", "* The other 15 cells of each unaddressed row, lumped: 30 access gates",
              "* on WL, 15 read stack gates on RWL and 0.6 fF of wire a cell",
              ".subckt row_rest WL RWL VSS",
              "XWL_GATE  VSS WL  VSS VSS sky130_fd_pr__nfet_01v8 w=19.20 l=0.15 ad=5.57 as=5.57 pd=38.98 ps=38.98",
              "XRWL_GATE VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=9.00 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58",
              "Cwire_wl  WL  VSS 9.0f",
              "Cwire_rwl RWL VSS 9.0f",
              ".ends row_rest"]
    lines += [f"Xrest{row} wl{row} rwl{row} 0 row_rest" for row in range(WORDS - 1)]
    lines += ["", "* Replica column and its sense"]
    lines += ARRAY.replica_column("rrbl", "rwl", "vdda", "0")
    lines += ["Xsense_replica rrbl pch_b done vdd 0 read_sense", ""]

    lines += section("Column periphery")
    lines += [f"Xwrite_{FAR_COLUMN} dl{FAR_COLUMN} wde bl{FAR_COLUMN} blb{FAR_COLUMN} vcol 0 write_driver"]
    lines += ["* The other write bitlines carry 15 unaddressed cells, lumped"]
    for column in range(BITS - 1):
        lines += [f"Xwrite_{column} dl{column} wde bl{column} blb{column} vload 0 write_driver",
                  f"Cbl{column} bl{column} 0 {BITLINE_FF}f", f"Cblb{column} blb{column} 0 {BITLINE_FF}f"]
    lines += ["* Senses and output stages load PCH_B and SAE"]
    for column in range(BITS):
        lines += [f"Xsense_{column} vload pch_b so{column} vload 0 read_sense",
                  f"Xoutput_{column} so{column} sae out{column} vload 0 output_stage",
                  f"Cout{column} out{column} 0 {LOAD_FF}f"]
    lines.append("")

    lines += section("Initial state")
    pairs = []
    for column in range(BITS):
        q, qb = f"q{READ_ROW}_{column}", f"qb{READ_ROW}_{column}"
        lines.append(cell_ic(q, qb, stored(READ_ROW, column)))
        pairs.append(ordered(q, qb, stored(READ_ROW, column)))
    for row in range(WORDS - 1):
        q, qb = f"q{row}_{FAR_COLUMN}", f"qb{row}_{FAR_COLUMN}"
        lines.append(cell_ic(q, qb, stored(row, FAR_COLUMN)))
        pairs.append(ordered(q, qb, stored(row, FAR_COLUMN)))
    lines.append("")

    read_rise = STIMULUS.rise_ns(READ_CYCLE)
    write_rise = STIMULUS.rise_ns(WRITE_CYCLE)
    stop = write_rise + STIMULUS.PERIOD_NS
    far_q, far_qb = f"q{READ_ROW}_{FAR_COLUMN}", f"qb{READ_ROW}_{FAR_COLUMN}"
    direction = "fall" if stored(READ_ROW, FAR_COLUMN) else "rise"
    lines += grid_lines([(read_rise - GRID_LEAD_NS, read_rise + DECODE_READ_NS),
                         (write_rise - GRID_LEAD_NS, write_rise + DECODE_WRITE_NS)])
    lines += [".control",
              "save clk re rwl15 sae i(vvdd) i(vvdda) i(vcol) " + " ".join(f"{a} {b}" for a, b in pairs),
              f"tran {STEP_PS}p {stop:.3f}n 0 {DECODE_STEP_PS}p uic", ""]
    lines += ["* Start state just before the first edge"]
    lines += pairs_check(pairs, f"{read_rise - 1:.1f}n", "start_pairs")
    lines += ["", "* Read cycle",
              "meas tran t_clk_read when v(clk)=0.5*vdd_c rise=1",
              "meas tran t_re when v(re)=0.5*vdd_c rise=1",
              f"meas tran t_rwl when v(rwl{READ_ROW})=0.5*vdd_c rise=1",
              f"meas tran sae_peak max v(sae) from={read_rise:.1f}n to={write_rise - 1:.1f}n",
              "let sae_fired = (sae_peak gt 0.9*vdd_c)",
              "echo \"sae_fired = $&sae_fired\"",
              "if sae_fired lt 1", "  echo \"Error: SAE did not fire in the read cycle\"", "  quit 1", "end",
              "let t_clock_ns = (t_re - t_clk_read) * 1e9",
              "let t_decode_ns = (t_rwl - t_re) * 1e9",
              "echo \"t_clock_ns = $&t_clock_ns\"",
              "echo \"t_decode_ns = $&t_decode_ns\"",
              "", "* Write cycle, far cell against its state",
              "meas tran t_clk_write when v(clk)=0.5*vdd_c rise=2",
              f"let far_split = v({far_q}) - v({far_qb})",
              f"meas tran t_flip when far_split=0 {direction}=1 from=$&t_clk_write",
              "let t_write_ns = (t_flip - t_clk_write) * 1e9",
              "echo \"t_write_ns = $&t_write_ns\"",
              "", "* Charge of each supply in each cycle"]
    cycles = (("read", read_rise, ("vvdd", "vvdda")), ("write", write_rise, ("vvdd", "vvdda", "vcol")))
    for cycle, rise, sources in cycles:
        start, end = f"{rise - 2:.1f}n", f"{rise + STIMULUS.PERIOD_NS - 2:.1f}n"
        for source in sources:
            lines.append(charge(source, start, end, f"{source}_{cycle}"))
            lines.append(f"let {source}_{cycle}_pc = -{source}_{cycle} * 1e12")
            lines.append(f"echo \"{source}_{cycle}_pc = $&{source}_{cycle}_pc\"")
    lines += [".endc", ".end"]
    return lines


# ---------------------------------------------------------------
# Read column: RWL to data trip, data trip to SAE, SAE to Q
# ---------------------------------------------------------------
COLUMN_RISE_NS = 1.0
COLUMN_STOP_NS = 10.0


def column_deck():
    lines = ["Model block run: read column, replica column and output stages",
             RULE, "* model_column.sp: RWL to data trip, trip to SAE, SAE to Q", RULE,
             ".csparam vdd_c = {vdd}", ""]

    lines += section("Supplies")
    lines += ["* Periphery, the column that reads 0, the column that reads 1, the rest",
              "Vvdd   vdd   0 {vdd}", "Vzero  vzero 0 {vdd}", "Vone   vone  0 {vdd}",
              "Vload  vload 0 {vdd}", ""]

    lines += section("Latched inputs through 50 ohm")
    lines += [f"* Read of row {READ_ROW}, CLK rising at {COLUMN_RISE_NS:g} ns",
              f"Vclk   clk_s   0 PULSE(0 {{vdd}} {COLUMN_RISE_NS:g}n 100p 100p 9.9n 20n)",
              "Rclk   clk_s   clk   50",
              "Vcenl  cenl_s  0 0", "Rcenl  cenl_s  cenl  50",
              "Vwenl  wenl_s  0 {vdd}", "Rwenl  wenl_s  wenl  50"]
    for bit in range(4):
        lines += [f"Val{bit}   al{bit}_s   0 {level((READ_ROW >> bit) & 1)}",
                  f"Ral{bit}   al{bit}_s   al{bit}   50"]
    lines += ["Vbl    bl_s    0 {vdd}", "Rbl    bl_s    bl    50", ""]

    lines += section("Control and decoder")
    lines += ["Xcontrol clk cenl wenl done pch_b re we wde sae len vdd 0 control",
              "Xdecoder al0 al1 al2 al3 we re",
              "+ " + " ".join(f"wl{row}" for row in range(WORDS)),
              "+ " + " ".join(f"rwl{row}" for row in range(WORDS)),
              "+ vdd 0 row_decoder"]
    lines += [wire(net) for net in ("pch_b", "sae", "wde", "len", "re", "we", "done")] + [""]

    lines += section("Data columns")
    supplies = {0: "vzero", 1: "vone"}
    reads = {0: 0, 1: 1}
    for column in (0, 1):
        lines.append(f"* Column {column}, row {READ_ROW} holds {reads[column]}")
        for row in range(WORDS):
            lines.append(f"Xcell_{row}_{column} bl bl wl{row} rbl{column} rwl{row} "
                         f"q{row}_{column} qb{row}_{column} {supplies[column]} 0 bitcell9t")
        lines += [f"Xsense_{column} rbl{column} pch_b so{column} {supplies[column]} 0 read_sense",
                  f"Xoutput_{column} so{column} sae q{column} {supplies[column]} 0 output_stage",
                  f"Cq{column} q{column} 0 {LOAD_FF}f", ""]
    lines += [f"* The other cells of row {READ_ROW} load RWL{READ_ROW} and WL{READ_ROW}; their read",
              "* bitlines sit at VDD, their senses and output stages load PCH_B and SAE"]
    for column in range(2, BITS):
        lines += [f"Xrow_{column} bl bl wl{READ_ROW} vload rwl{READ_ROW} rq{column} rqb{column} vload 0 bitcell9t",
                  f"Xsense_{column} vload pch_b so{column} vload 0 read_sense",
                  f"Xoutput_{column} so{column} sae q{column} vload 0 output_stage",
                  f"Cq{column} q{column} 0 {LOAD_FF}f"]
    lines.append("")

    lines += section("Replica column")
    lines += ARRAY.replica_column("rrbl", "rwl", "vdd", "0")
    lines += ["Xsense_replica rrbl pch_b done vdd 0 read_sense", ""]

    lines += section("Initial state")
    pairs = []
    for column in (0, 1):
        for row in range(WORDS):
            bit = reads[column] if row == READ_ROW else row % 2
            lines.append(cell_ic(f"q{row}_{column}", f"qb{row}_{column}", bit))
            pairs.append(ordered(f"q{row}_{column}", f"qb{row}_{column}", bit))
    for column in range(2, BITS):
        lines.append(cell_ic(f"rq{column}", f"rqb{column}", column % 2))
    lines += ["* Every Q starts opposite to the value that the read must give"]
    for column in range(BITS):
        start = 0 if column >= 2 or reads[column] else 1
        lines.append(f".ic v(q{column})={level(start)} v(xoutput_{column}.lat)={level(not start)}")
        pairs.append(ordered(f"q{column}", f"xoutput_{column}.lat", start))
    lines += ["* The sense header's node floats between two off pfets in standby.",
              "* It starts at VDD, where a read of 0 leaves it."]
    lines += [f".ic v(xsense_{column}.vsp)={{vdd}}" for column in range(BITS)]
    lines += [".ic v(xsense_replica.vsp)={vdd}", ""]

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save rwl15 so0 sae q0 q1 i(vzero) i(vone) " + " ".join(f"{a} {b}" for a, b in pairs),
              f"tran {STEP_PS}p {COLUMN_STOP_NS:g}n 0 {STEP_PS}p", ""]
    lines += ["* Start state"]
    lines += pairs_check(pairs, f"{COLUMN_RISE_NS / 2:g}n", "start_pairs")
    lines += ["", "* Edges",
              f"meas tran t_rwl when v(rwl{READ_ROW})=0.5*vdd_c rise=1",
              "meas tran t_so when v(so0)=0.5*vdd_c rise=1",
              "meas tran t_sae when v(sae)=0.5*vdd_c rise=1",
              "meas tran sae_peak max v(sae)",
              "let sae_fired = (sae_peak gt 0.9*vdd_c)",
              "echo \"sae_fired = $&sae_fired\"",
              "if sae_fired lt 1", "  echo \"Error: SAE did not fire\"", "  quit 1", "end",
              "let t_bitline_ns = (t_so - t_rwl) * 1e9",
              "let t_replica_ns = (t_sae - t_so) * 1e9",
              "let t_sae_ns = t_sae * 1e9",
              "echo \"t_bitline_ns = $&t_bitline_ns\"",
              "echo \"t_replica_ns = $&t_replica_ns\"",
              "echo \"t_sae_ns = $&t_sae_ns\"",
              "", "* Charge of each column"]
    for source in ("vzero", "vone"):
        lines += [charge(source, "0.5n", f"{COLUMN_STOP_NS:g}n", source),
                  f"let {source}_pc = -{source} * 1e12",
                  f"echo \"{source}_pc = $&{source}_pc\""]
    lines += ["", "* Outputs for the settling measurement",
              "let q0 = v(q0)", "let q1 = v(q1)",
              "wrdata model_column.dat q0 q1", ".endc", ".end"]
    return lines


# ---------------------------------------------------------------
# Standby: each block once, in its standby state, on its own supply
# ---------------------------------------------------------------
# Instance counts and states follow the standby bench: CEN high, WEN, A
# and D opposite to the engine's parked outputs (WEN low, address 15, data
# ffff against T_WEN high, T_A 0 and T_D low), TM low, every cell holding
# 0, output stages alternating.
STANDBY_BLOCKS = [
    ("latch_both_high", 1), ("latch_pin_low", 1), ("latch_pin_high", 4 + BITS),
    ("control", 1), ("decoder", 1), ("sense", BITS + 1), ("write_high", BITS),
    ("output_high", BITS // 2), ("output_low", BITS // 2),
    ("cell", WORDS * BITS), ("replica", 1),
]


def standby_deck():
    lines = ["Model block run: standby current of each block",
             RULE, "* model_standby.sp: CEN high, CLK stopped low", RULE,
             ".csparam vdd_c = {vdd}", ""]
    lines += section("Supplies and levels")
    lines += [f"V{name:<12} s_{name:<12} 0 {{vdd}}" for name, _ in STANDBY_BLOCKS]
    lines += ["Vhigh high 0 {vdd}", ""]

    lines += section("Blocks")
    lines += ["* Each block sees the control's own standby outputs",
              "Xlatch_both_high high high 0 len_c lbh_q s_latch_both_high 0 input_latch",
              "Xlatch_pin_low   0    high 0 len_c lpl_q s_latch_pin_low   0 input_latch",
              "Xlatch_pin_high  high 0    0 len_c lph_q s_latch_pin_high  0 input_latch",
              "Xcontrol 0 high 0 0 pch_c re_c we_c wde_c sae_c len_c s_control 0 control",
              "Xdecoder high high high high 0 0",
              "+ " + " ".join(f"wl{row}" for row in range(WORDS)),
              "+ " + " ".join(f"rwl{row}" for row in range(WORDS)),
              "+ s_decoder 0 row_decoder",
              "Xsense rbl_s pch_c so_s s_sense 0 read_sense",
              "Crbl rbl_s 0 10f",
              "Xwrite_high high wde_c blh blbh s_write_high 0 write_driver",
              "Xoutput_high 0 sae_c qh s_output_high 0 output_stage",
              "Xoutput_low  0 sae_c ql s_output_low  0 output_stage",
              f"Cqh qh 0 {LOAD_FF}f", f"Cql ql 0 {LOAD_FF}f",
              "* Bitlines and the read bitline on the cell's own supply, as the",
              "* write drivers and keepers hold them",
              "Xcell s_cell s_cell 0 s_cell 0 cq cqb s_cell 0 bitcell9t",
              "* The whole replica column from the array's generator, its RWLs low"]
    lines += ARRAY.replica_column("s_replica", "rwl_idle", "s_replica", "0")
    lines += [f"Vrwl_idle{row} rwl_idle{row} 0 0" for row in range(WORDS)] + [""]
    lines += section("Initial state")
    lines += [cell_ic("cq", "cqb", 0),
              ".ic v(qh)={vdd} v(xoutput_high.lat)=0",
              ".ic v(ql)=0 v(xoutput_low.lat)={vdd}", ""]
    pairs = [("cqb", "cq"), ("qh", "xoutput_high.lat"), ("xoutput_low.lat", "ql")]
    lines += [".control",
              "save " + " ".join(f"i(v{name})" for name, _ in STANDBY_BLOCKS)
              + " " + " ".join(f"{a} {b}" for a, b in pairs),
              "tran 0.05n 20n 0 0.5n uic", ""]
    lines += pairs_check(pairs, "19.9n", "end_pairs")
    lines += ["", "* Current late in the run, summed over the instances of each block",
              "let standby_ua = 0"]
    for name, count in STANDBY_BLOCKS:
        lines += [f"meas tran i_{name} avg i(v{name}) from=12n to=19.5n",
                  f"let standby_ua = standby_ua - {count} * i_{name} * 1e6"]
    lines += ["echo \"i_standby_ua = $&standby_ua\"", ".endc", ".end"]
    return lines


# ---------------------------------------------------------------
# Full read path on the core
# ---------------------------------------------------------------
SECOND_ROW = READ_ROW - 1
FULL_WORDS = [STIMULUS.checkerboard(READ_ROW), STIMULUS.checkerboard(SECOND_ROW)]
FULL_READS = [3, 4]


def full_operations():
    words = {READ_ROW: FULL_WORDS[0], SECOND_ROW: FULL_WORDS[1]}
    return [STIMULUS.read(row, words[row]) for row in (READ_ROW, SECOND_ROW, READ_ROW, SECOND_ROW)]


def full_deck():
    operations = full_operations()
    header = STIMULUS.header("Model check: full read path of ninecell_core",
                             "model_full.sp: four reads of complementary words", operations,
                             ramp=False, bypass=True)
    header = [line.replace(".include spice/", f".include {ROOT}/spice/") for line in header]
    header = [line for line in header if not line.startswith("* Generated by")]
    lines = header + ["", "* Cells in the checkerboard"]
    lines += STIMULUS.checkerboard_ic()
    pairs = []
    for row in (READ_ROW, SECOND_ROW):
        for column in range(BITS):
            pairs.append(ordered(STIMULUS.cell_node(row, column, "q"), STIMULUS.cell_node(row, column, "qb"),
                                 stored(row, column)))

    # The first two reads are not measured. They take every output stage
    # and sense through a read of each value, so that the measured reads
    # start from the state that operation leaves, as in read_access.
    first_rise = STIMULUS.rise_ns(0)
    stop = STIMULUS.stop_ns(operations, after=STIMULUS.PERIOD_NS / 2 + 4)
    lines += STIMULUS.grid_lines([number - 1 for number in FULL_READS])

    lines += ["", ".csparam vdd_c = {vdd}", "", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(clk) v(xcore.sae) " + " ".join(f"v(q{bit})" for bit in range(BITS)) + " "
              + " ".join(f"v({high}) v({low})" for high, low in pairs),
              STIMULUS.tran_line(stop), ""]
    lines += ["* Start state just before the first edge"]
    lines += pairs_check(pairs, f"{first_rise - 1:.1f}n", "start_pairs")
    lines += ["", "* A read counts only where SAE fired", "let reads_sensed = 0"]
    for cycle in (number - 1 for number in FULL_READS):
        start = STIMULUS.rise_ns(cycle)
        lines += [f"let sae_c{cycle} = 0",
                  f"meas tran sae_c{cycle}_peak max v(xcore.sae) from={start:.3f}n to={start + 19:.3f}n",
                  f"let sae_c{cycle} = (sae_c{cycle}_peak gt 0.9*vdd_c)",
                  f"let reads_sensed = reads_sensed + sae_c{cycle}"]
    lines += ["echo \"reads_sensed = $&reads_sensed\"",
              f"if reads_sensed lt {len(FULL_READS)}",
              "  echo \"Error: SAE did not fire in every measured read\"", "  quit 1", "end",
              "", "* Waveforms for the access measurement", "let clk = v(clk)"]
    lines += [f"let q{bit} = v(q{bit})" for bit in range(BITS)]
    lines += ["wrdata model_full.dat clk " + " ".join(f"q{bit}" for bit in range(BITS)),
              ".endc", ".end"]
    return lines


def full_access(env):
    names = ["clk"] + [f"q{bit}" for bit in range(BITS)]
    data = load(os.path.join(env["dir"], "model_full.dat"), ["time"] + names)
    times = access_times(data["time"], data["clk"], [data[f"q{bit}"] for bit in range(BITS)],
                         env["vdd"], FULL_READS, FULL_WORDS)
    return float(times.max()) * 1e9


# ---------------------------------------------------------------
# Model in Icarus
# ---------------------------------------------------------------
def parameter_flags(top, parameters):
    return [f"-P{top}.{name}={value:.6g}" for name, value in parameters.items()]


def run_icarus(env, top, sources, parameters, figures):
    folder = env["dir"]
    image = os.path.join(folder, f"{top}.vvp")
    compile_command = (["iverilog", "-g2012", "-s", top, "-o", image]
                       + parameter_flags(top, parameters)
                       + [os.path.join(ROOT, source) for source in sources])
    build = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    run = None
    if build.returncode == 0:
        run = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{top}.log"), "w") as handle:
        handle.write(" ".join(compile_command) + "\n" + build.stdout + build.stderr)
        if run is not None:
            handle.write(run.stdout + run.stderr)
    if build.returncode != 0:
        raise BenchError(f"{top}: iverilog failed; see {top}.log")
    if run.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {run.returncode}; see {top}.log")

    values = printed_figures(run.stdout)
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise BenchError(f"{top}: no figure {', '.join(missing)}; see {top}.log")
    return values


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def report(name, value):
    print(f"{name} = {value:.4f}")


def main():
    env = environment()

    # Block runs, standby first, since a read-path fault can stop the others
    standby = run_deck(env, "model_standby", standby_deck(), ["i_standby_ua"])
    report("i_standby_ua", standby["i_standby_ua"])
    decode = run_deck(env, "model_decode", decode_deck(),
                      ["t_clock_ns", "t_decode_ns", "t_write_ns", "vvdd_read_pc", "vvdda_read_pc",
                       "vvdd_write_pc", "vvdda_write_pc", "vcol_write_pc"])
    column = run_deck(env, "model_column", column_deck(),
                      ["t_bitline_ns", "t_replica_ns", "t_sae_ns", "vzero_pc", "vone_pc"])
    data = load(os.path.join(env["dir"], "model_column.dat"), ["time", "q0", "q1"])
    sae = column["t_sae_ns"] * 1e-9
    stop = data["time"][-1]
    settled = max(settle_time(data["time"], data["q0"], 0, env["vdd"], sae, stop),
                  settle_time(data["time"], data["q1"], 1, env["vdd"], sae, stop))

    # Parameters
    vdd = env["vdd"]
    read_pc = decode["vvdd_read_pc"] + decode["vvdda_read_pc"] + BITS / 2 * (column["vzero_pc"] + column["vone_pc"])
    write_pc = decode["vvdd_write_pc"] + decode["vvdda_write_pc"] + BITS * decode["vcol_write_pc"]
    parameters = {
        "T_CLOCK_NS": decode["t_clock_ns"],
        "T_DECODE_NS": decode["t_decode_ns"],
        "T_BITLINE_NS": column["t_bitline_ns"],
        "T_REPLICA_NS": column["t_replica_ns"],
        "T_OUTPUT_NS": (settled - sae) * 1e9,
        "T_WRITE_NS": decode["t_write_ns"],
        "T_SETUP_NS": SETUP_NS,
        "T_HOLD_NS": HOLD_NS,
        "I_STANDBY_UA": standby["i_standby_ua"],
        "E_READ_PJ": read_pc * vdd,
        "E_WRITE_PJ": write_pc * vdd,
    }
    for name, value in parameters.items():
        if name != "I_STANDBY_UA":
            report(name.lower(), value)

    # Model in Icarus
    model = run_icarus(env, "model_tb", ["rtl/ninecell_model.sv", "benches/model_tb.sv"],
                       parameters, ["model_access_ns", "model_reads_ok"])
    if model["model_reads_ok"] != 1:
        raise BenchError("model_tb: the model did not return the words written; see model_tb.log")

    # Full path on the core
    run_deck(env, "model_full", full_deck(), ["start_pairs", "reads_sensed"])
    transistors = full_access(env)

    report("model_access_ns", model["model_access_ns"])
    report("transistor_access_ns", transistors)
    report("read_error_pct", 100 * abs(model["model_access_ns"] - transistors) / transistors)

    # March C- against the model at this corner
    march = run_icarus(env, "march_tb",
                       ["rtl/ninecell_model.sv", "rtl/march_cm.sv", "rtl/ninecell.sv",
                        "tb/march_tb.sv"],
                       parameters, ["failures"])
    print(f"march_failures = {int(march['failures'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SimulationError, DataError, AccessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
