#---------------------------------------------------------------
# register_dac.py       trim register driving the DAC, transient
#---------------------------------------------------------------
"""The trim register, run by Icarus in ngspice's d_cosim, shifts codes 4, 1, 0 and 7 into the
LNA's trim pins through the flow's output cells at vdig, and the stage currents follow."""
import os
import subprocess
import sys
from pathlib import Path

import lna122_bench as lb
import logic

# serial port timing, ns (50 MHz sclk)
HALF = 10.0
LEAD = 10.0           # sen high to the first rising sclk edge
LAG = 5.0             # last falling sclk edge to sen low
EDGE = 1.0            # every source edge, 0 to 100 %
RESET_START = 20.0
RESET_END = 100.0
FIRST_FRAME = 250.0
SETTLE = 400.0        # after sen falls, before the next frame or the end
WINDOW = 100.0        # averaging window at the end of each settle
SOURCE_OHM = 200.0    # output resistance of the tester's drivers
RESET_CODE = 3
HANG_SECONDS = 600

# Codes 4 and 1 read differently with the bits in either order, so a reversed or swapped pin
# mapping shows. Codes 0 and 7 set the current ratios.
FRAMES = (("code4", 4), ("code1", 1), ("code0", 0), ("code7", 7))

# the cell that the flow places on each output (flow bench, commit c86c295)
OUTPUT_CELLS = {
    "sdo": "sg13g2_buf_1",
    "trim2": "sg13g2_buf_8",
    "trim1": "sg13g2_buf_8",
    "trim0": "sg13g2_buf_1",
}

# The ammeters sit between the core's collector feeds (R_c) and the load lines, so each reads
# its stage's collector current.
TOP_LEVEL = [
    "Xcore  b1 b3 c2 c4 e1 e3 f1 f3 l1c l2c k2 k4 vcas1 vcas2 iptat1 iptat2 trim2 trim1 trim0 vcc 0 lna122_core",
    "Vic1   l1c l1 0",
    "Vic3   l2c l2 0",
    "XLb1   b1 nb1 lna122_lead_b1",
    "XLe1   e1 ne1 lna122_lead_e1",
    "XLf1   f1 nf1 lna122_lead_f1",
    "XLk2   k2 0 lna122_lead_k2",
    "XLc2   c2 nc2 lna122_lead_c2",
    "XLl1   l1 nl1 lna122_lead_l1",
    "XLb3   b3 nb3 lna122_lead_b3",
    "XLe3   e3 ne3 lna122_lead_e3",
    "XLf3   f3 nf3 lna122_lead_f3",
    "XLk4   k4 0 lna122_lead_k4",
    "XLc4   c4 nc4 lna122_lead_c4",
    "XLl2   l2 nl2 lna122_lead_l2",
    "Xin    rfin nb1 ne1 0 lna122_net_in",
    "Xf1    nb1 nf1 0 lna122_net_f1",
    "Xis    nc2 nl1 nb3 ne3 0 lna122_net_is",
    "Xf3    nb3 nf3 0 lna122_net_f3",
    "Xout   nc4 nl2 rfout 0 lna122_net_out",
    "Xcas   vcas1 vcas2 vcc 0 lna122_casbias",
    "Xsup   vcc 0 lna122_supply",
]


def frame_edges(start, bits):
    """(time, level) steps of sen, sdi and sclk for one frame that starts at `start` ns, and the
    time at which sen falls."""
    sen = [(start, 1)]
    sdi = [(start, bits[0])]
    sclk = []
    rise = start + LEAD
    for i, bit in enumerate(bits):
        sclk += [(rise, 1), (rise + HALF, 0)]
        if i + 1 < len(bits):
            sdi.append((rise + HALF, bits[i + 1]))
        rise += 2 * HALF
    fall = rise - HALF + LAG
    sen.append((fall, 0))
    return sen, sdi, sclk, fall


def pwl(steps, high):
    """PWL points for a source that steps between 0 and `high` volts with EDGE-long edges. It
    starts low unless the first step is at time 0."""
    level = steps[0][1] if steps and steps[0][0] == 0.0 else 0
    points = [(0.0, level * high)]
    for time, new in steps:
        if new == level:
            continue
        points += [(time, level * high), (time + EDGE, new * high)]
        level = new
    return " ".join(f"{t:g}n {v:g}" for t, v in points)


def bits_of(code):
    """The three bits of `code`, MSB first."""
    return [(code >> shift) & 1 for shift in (2, 1, 0)]


def stimulus(vdig):
    """Source lines of rst_n, sclk, sen and sdi, and the end of each window (ns): the reset
    window, then one for each of FRAMES."""
    waves = {
        # rst_n starts high and then pulses low: d_cosim sends Icarus no event for an input
        # that is low from time 0, so a reset held from the start never reaches the register.
        "rst_n": [(0.0, 1), (RESET_START, 0), (RESET_END, 1)],
        "sclk": [],
        "sen": [],
        "sdi": [],
    }
    ends = {"reset": FIRST_FRAME}
    start = FIRST_FRAME
    for label, code in FRAMES:
        sen, sdi, sclk, fall = frame_edges(start, bits_of(code))
        waves["sen"] += sen
        waves["sdi"] += sdi
        waves["sclk"] += sclk
        start = fall + SETTLE
        ends[label] = start

    lines = []
    for name, steps in waves.items():
        lines.append(f"V{name} {name}_src 0 PWL({pwl(steps, vdig)})")
        lines.append(f"R{name} {name}_src {name} {SOURCE_OHM:g}")
    return lines, ends


def deck(env, vdig, image, stdcells):
    """The bench deck: the LNA with its PTAT references, the tester's drivers, the register in
    d_cosim with its bridges and buffers, and the control lines that print the figures."""
    folder = Path(env["SIGNOFF_DIR"])
    (folder / "levels.spice").write_text(lb.levels_above_core() + "\n")
    sources, ends = stimulus(vdig)
    stop = max(ends.values())

    # the code read off the trim pins, and the stage currents, at the end of each window
    windows = []
    for label, end in ends.items():
        span = f"from={end - WINDOW:g}n to={end:g}n"
        for pin in ("trim2", "trim1", "trim0"):
            windows.append(f"meas tran {pin}_{label}_v avg v({pin}) {span}")
        windows += [
            f"let pins_{label} = 4*(trim2_{label}_v gt {vdig / 2:g}) "
            f"+ 2*(trim1_{label}_v gt {vdig / 2:g}) + (trim0_{label}_v gt {vdig / 2:g})",
            f"echo \"pins_{label} = $&pins_{label}\"",
        ]
        if label in ("code0", "code7"):
            windows += [f"meas tran ic1_{label}_a avg i(Vic1) {span}",
                        f"meas tran ic3_{label}_a avg i(Vic3) {span}"]

    figures = []
    for stage in ("ic1", "ic3"):
        for label in ("code0", "code7"):
            figures += [f"let {stage}_{label}_ma = {stage}_{label}_a*1000",
                        f"echo \"{stage}_{label}_ma = $&{stage}_{label}_ma\""]
        figures += [f"let {stage}_ratio = {stage}_code7_a/{stage}_code0_a",
                    f"echo \"{stage}_ratio = $&{stage}_ratio\""]

    return "\n".join([
        "* lna122 trim register and DAC bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {folder / 'levels.spice'}",
        f".include {stdcells}",
        f".param code={RESET_CODE}",
        without_code_pins(lb.fixture()),
        f"Vdig vdig 0 {vdig:g}",
        "",
        "* the top level of cells/lna122.spice, with ammeters in the collector feeds",
        *TOP_LEVEL,
        "Rs     rfin 0 50",
        "Rl     rfout 0 50",
        "",
        "* tester drivers",
        *sources,
        "",
        "* input buffers at vdig, then bridges into the register",
        *(f"Xin_{name} {name}_buf {name} vdig 0 sg13g2_buf_1" for name in ("rst_n", "sclk", "sen", "sdi")),
        "Ain [rst_n_buf sclk_buf sen_buf sdi_buf] [rst_n_d sclk_d sen_d sdi_d] input_bridge",
        # One threshold and no band between 0 and 1: a sample inside the band reaches Icarus as
        # x, and 0 to x to 1 is two rising edges, which the register counts as two bits.
        f".model input_bridge adc_bridge in_low={vdig / 2:g} in_high={vdig / 2:g}",
        "",
        "* the register in Icarus",
        "Areg [rst_n_d sclk_d sen_d sdi_d] [sdo_d trim2_d trim1_d trim0_d] register",
        # The image is named without its folder, where ngspice runs, because ngspice lowers the
        # case of the model's strings.
        f".model register d_cosim simulation=\"ivlng\" sim_args=[\"{image.name}\"]",
        "",
        "* output bridges at vdig, then the flow's output cells onto the pins",
        "Aout [sdo_d trim2_d trim1_d trim0_d] [sdo_r trim2_r trim1_r trim0_r] output_bridge",
        f".model output_bridge dac_bridge out_low=0 out_high={vdig:g} out_undef={vdig / 2:g}"
        " t_rise=0.2n t_fall=0.2n",
        *(f"Xout_{pin} {pin} {pin}_r vdig 0 {cell}" for pin, cell in OUTPUT_CELLS.items()),
        "Csdo sdo 0 50f",
        "",
        ".control",
        "save i(Vic1) i(Vic3) trim2 trim1 trim0",
        f"tran 2n {stop:g}n",
        *windows,
        *figures,
        ".endc",
        ".end", ""])


def without_code_pins(text):
    """The fixture less its code-pin sources and its instance of the chip, which the bench lays
    out itself."""
    kept, dropped = [], []
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        (dropped if word in ("vt2", "vt1", "vt0", "xdut") else kept).append(line)
    if sorted(w.split()[0].lower() for w in dropped) != ["vt0", "vt1", "vt2", "xdut"]:
        raise SystemExit("benches/lna122_fixture.spice no longer has Vt2, Vt1, Vt0 and Xdut")
    return "\n".join(kept)


def check_register_loaded(log):
    """Fail when the log shows that Icarus could not load the register. d_cosim then leaves its
    outputs low and the run goes on."""
    for line in log.splitlines():
        if "unable to open input file" in line.lower():
            raise logic.BenchError(f"Icarus did not load the register: {line.strip()}")


def compile_register(folder):
    image = (folder / "lna122_trim.vvp").resolve()
    command = [logic.tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", "lna122_trim",
               str(logic.REGISTER)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        raise logic.BenchError(f"iverilog failed with code {built.returncode}:\n{built.stderr.strip()}")
    return image


def main():
    env = lb.environment()
    if not os.environ.get("SIGNOFF_VDIG"):
        raise SystemExit("missing from the environment: SIGNOFF_VDIG")
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("missing from the environment: PDK_ROOT")
    vdig = float(os.environ["SIGNOFF_VDIG"])
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise SystemExit(f"missing: {stdcells}")

    folder = Path(env["SIGNOFF_DIR"])
    image = compile_register(folder)
    expect = [f"{stage}_{label}_ma" for stage in ("ic1", "ic3") for label in ("code0", "code7")]
    expect += ["ic1_ratio", "ic3_ratio", "pins_reset"] + [f"pins_{label}" for label, _ in FRAMES]
    bench = folder / "bench.sp"
    bench.write_text(deck(env, vdig, image, stdcells))

    # When Icarus cannot load the register, ngspice may wait for ever or run on with the outputs
    # low. The time-out fails the first case, and the log check the second.
    log, figures = lb.spicerun.run(bench, folder, expect=expect, timeout=HANG_SECONDS)
    check_register_loaded(log)
    lb.emit({name: figures[name] for name in expect})


if __name__ == "__main__":
    try:
        main()
    except (lb.spicerun.SpiceRunError, logic.BenchError) as exc:
        print(f"register_dac: {exc}", file=sys.stderr)
        sys.exit(1)
