#!/usr/bin/env python3
"""Convert bench: the whole macro on transistors converting one DC level after wake."""
import argparse
import pathlib
import re
import subprocess
import sys
import resource

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ratio_sar.bench import Bench  # noqa: E402
from ratio_sar.block_runs import BlockRunError, gather  # noqa: E402
from ratio_sar.model import ModelError, SarModel  # noqa: E402
from ratio_sar.waveform import (WaveformError, average_power, conversion_figures,  # noqa: E402
                                ideal_code, read_codes, read_wrdata, rising_edges)

PERIOD = 50e-9
FIRST_EDGE = 10e-9
RAMP = 0.1e-9
# EN rises 2 ns after the first CLK rising edge, the synchronizer's slowest phase
EN_RISE = FIRST_EDGE + 2e-9
# The first DONE comes 22 clocks after EN, each later one 20 clocks on
FIRST_FRAME_CLOCKS = 23
FRAME_CLOCKS = 20
STROBE_MARGIN = 5e-9
WAKE_LIMIT_LSB = 3

# Simulator settings of every convert run, chosen on the stop families and the sweep in runs/.
# Regenerative flips of the comparator latch and of the core's flops at power-up move charges
# under a few fC, so chgtol = 1e-15 keeps the truncation check on them. Without it such a flip
# could fall inside one step, where Newton failed (doc/failures.rst). The 1 Tohm node shunt holds
# the operating point, where the array nodes float behind open switches; it also lands on the
# inner node of every cap_cmim, so each top plate sees 1.95 Gohm to ground, where 10 Gohm
# gave 19.5 Mohm and a residue error of up to 1 LSB.
OPTIONS = "method=gear reltol=5e-4 trtol=14 abstol=1e-10 chgtol=1e-15 rshunt=1e12 klu"
MAX_STEP = 2e-9

# Top levels by the logic netlist they hold. The flow's netlist costs about half as much CPU
# again as the Yosys netlist in a convert run, so only the LSB levels simulate it.
TOPS = {
    "synthesized": (ROOT / "circuits" / "sar_adc.sp", "sar_adc"),
    "routed": (ROOT / "build" / "flow" / "sar_adc_routed.sp", "sar_adc_routed"),
}

DECK = """\
* convert bench, vin = {vin}
.include {header}
.include {netlist}
.include {top}

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vrefp refp_src 0 {vref}
Rrefp refp_src refp_l 5
Lrefp refp_l refp 1n
Vrefn refn_src 0 0
Rrefn refn_src refn_l 5
Lrefn refn_l refn 1n

Vinp inp_src 0 {vinp}
Rinp inp_src vinp 1k
Vinn inn_src 0 {vinn}
Rinn inn_src vinn 1k

* CLK and EN come from the hub's drivers over about 1 pF of line, so their edges are
* exponential (0.3 ns) rather than linear. A linear ramp hides the clock gate's switching
* from the step control until it happens inside one long step (doc/failures.rst).
Vclk clk_src 0 pulse(0 {vdd} {first_edge} {ramp} {ramp} {half} {period})
Rclk clk_src clk_line 300
Cclk clk_line 0 1p
Vclk_pin clk_line clk 0
Ven en_src 0 pwl(0 0 {en_rise} 0 {en_end} {vdd})
Ren en_src en_line 300
Cen en_line 0 1p
Ven_pin en_line en 0

Xadc vinp vinn refp refn clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdda vddd 0 {top_name}
Cload_done done 0 10f
Cload_d9 d9 0 10f
Cload_d8 d8 0 10f
Cload_d7 d7 0 10f
Cload_d6 d6 0 10f
Cload_d5 d5 0 10f
Cload_d4 d4 0 10f
Cload_d3 d3 0 10f
Cload_d2 d2 0 10f
Cload_d1 d1 0 10f
Cload_d0 d0 0 10f

* The top plates and VCM start discharged, as after a long sleep. The comparator's
* set-reset latch starts in one state, since its operating point is otherwise metastable.
.ic v(xadc.vcm)=0 v(xadc.topp)=0 v(xadc.topn)=0 v(xadc.cmpp)=0

.options {options}
.save v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(en) v(clk)
+ v(refp) i(vvdda) i(vvddd) i(vrefp) i(vclk_pin) i(ven_pin)
.tran 0.1n {stop} 0 {max_step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(en) v(clk) v(refp) i(vvdda) i(vvddd) i(vrefp) i(vclk_pin) i(ven_pin)
.endc
.end
"""


BENCH = Bench("convert")
fail, environment = BENCH.fail, BENCH.environment


def cpu_seconds(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def model_code(work, header, netlist, vin, vref):
    """The model's code at vin with this corner's block runs, no mismatch and no noise.
    The input is still, so the input tracking runs are left out."""
    start = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds(resource.RUSAGE_CHILDREN)
    try:
        array, parameters, _ = gather(work, header, netlist, vref, BENCH.number("SIGNOFF_TEMP"),
                                      tracking=False)
        code = int(SarModel(array, parameters, draws=1, mismatch=False).convert([vin])[0, 0])
    except (BlockRunError, ModelError) as error:
        fail(f"model: {error}")
    return code, cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds(resource.RUSAGE_CHILDREN) - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--en-before-fall", type=float, default=None,
                        help="raise EN this many seconds before a CLK falling edge (50 %% points)")
    parser.add_argument("--options", default=OPTIONS, help="ngspice .options line")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="maximum time step")
    parser.add_argument("--frames", type=int, default=None,
                        help="conversions to run; two at typical and one elsewhere by default")
    parser.add_argument("--logic", choices=sorted(TOPS), default="synthesized",
                        help="the Yosys netlists, or the flow's final netlists")
    options = parser.parse_args()
    en_rise = EN_RISE
    if options.en_before_fall is not None:
        falling = FIRST_EDGE + RAMP + (PERIOD / 2 - RAMP) + RAMP / 2 + PERIOD
        en_rise = falling - options.en_before_fall - RAMP / 2

    work = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vin = BENCH.number("SIGNOFF_VIN")
    vdd = BENCH.number("SIGNOFF_VDD")
    vref = BENCH.number("SIGNOFF_VREF")

    # Active power is judged at typical alone and needs the second frame, so the other
    # corners stop after the first DONE, which is all that wake and the code need.
    frames = options.frames
    if frames is None:
        frames = 2 if environment("SIGNOFF_CORNER") == "typical" else 1
    if frames not in (1, 2):
        fail(f"{frames} frames asked for, the bench runs one or two")
    stop = en_rise + (FIRST_FRAME_CLOCKS + FRAME_CLOCKS * (frames - 1)) * PERIOD + STROBE_MARGIN

    try:
        expected = ideal_code(vin, vref)
    except WaveformError as error:
        fail(str(error))

    # The model's block runs go first, so that a broken one stops the bench before the long run
    predicted, model_cpu = model_code(work, header, netlist, vin, vref)

    deck = work / "convert.sp"
    waves = work / "convert.dat"
    log = work / "convert.log"
    if waves.exists():
        waves.unlink()
    top, top_name = TOPS[options.logic]
    if not top.is_file():
        fail(f"{top} is missing; run make flow-netlists first")
    deck.write_text(DECK.format(
        vin=vin, header=header, netlist=netlist, top=top, top_name=top_name,
        vdd=vdd, vref=vref, vinp=vref / 2 + vin / 2, vinn=vref / 2 - vin / 2,
        first_edge=FIRST_EDGE, ramp=RAMP, half=PERIOD / 2 - RAMP, period=PERIOD,
        en_rise=en_rise, en_end=en_rise + RAMP, stop=stop, max_step=options.max_step,
        options=options.options, waves=waves))

    before = cpu_seconds(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=work, stdin=subprocess.DEVNULL)
    cpu = cpu_seconds(resource.RUSAGE_CHILDREN) - before
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}; see {log}")
    trouble = re.search(r"(?im)^.*(error|timestep too small|simulation interrupted).*$", text)
    if trouble:
        fail(f"ngspice reported '{trouble.group(0).strip()}'; see {log}")

    try:
        data = read_wrdata(waves)
        outputs = {"time": data["time"], "done": data["v(done)"]}
        outputs.update({f"data{bit}": data[f"v(d{bit})"] for bit in range(10)})
        conversions = read_codes(outputs, vdd)
    except KeyError as error:
        fail(f"waveform {error} is missing")
    except WaveformError as error:
        fail(str(error))
    if len(conversions) < frames:
        fail(f"{len(conversions)} DONE pulses in the run, {frames} are needed")
    conversions = conversions[:frames]

    time = data["time"]
    en_edges = rising_edges(time, data["v(en)"], vdd / 2)
    if len(en_edges) != 1:
        fail(f"EN crossed VDD/2 upwards {len(en_edges)} times")

    try:
        worst, wake = conversion_figures(conversions, expected, en_edges[0], WAKE_LIMIT_LSB)
    except WaveformError as error:
        fail(str(error))

    # Power over the second frame, supplies and reference, clock and enable pins included
    active = None
    if frames == 2:
        supply = -(vdd * data["i(vvdda)"] + vdd * data["i(vvddd)"] + vref * data["i(vrefp)"])
        pins = data["v(clk)"] * data["i(vclk_pin)"] + data["v(en)"] * data["i(ven_pin)"]
        first, second = conversions[0][0], conversions[1][0]
        try:
            active = average_power(time, supply + pins, first, second)
        except WaveformError as error:
            fail(str(error))

    for number, (edge, code) in enumerate(conversions, start=1):
        print(f"conversion {number}: code {code} at {edge * 1e9:.1f} ns, ideal {expected}, "
              f"model {predicted}")
    print(f"code_error_lsb = {worst}")
    print(f"model_error_lsb = {max(abs(code - predicted) for _, code in conversions)}")
    if wake is not None:
        print(f"wake_ns = {wake * 1e9:.1f}")
    else:
        print("no conversion within 3 LSB, so wake_ns is not measured")
    if active is not None:
        print(f"active_uw = {active * 1e6:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print("note: model_error_lsb compares the transistors' codes with the model's, which has "
          "this corner's block runs and no mismatch or noise")


if __name__ == "__main__":
    main()
