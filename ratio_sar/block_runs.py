"""Block runs that give the model its parameters at one corner."""
import math
import pathlib
import re
import resource
import subprocess

import numpy as np

from ratio_sar.model import (DRIVEN_NODES, SIDES, ModelError, Parameters, check_units,
                             read_array_netlist)
from ratio_sar.waveform import WaveformError, read_wrdata


class BlockRunError(RuntimeError):
    """A block run failed or printed no usable figure."""


def kit_folders(header_text):
    """Model folder and stdcell SPICE of the kit named in the simulation header."""
    match = re.search(r"^\.lib\s+(\S+)/cornerCAP\.lib", header_text, re.MULTILINE)
    if not match:
        raise BlockRunError("the header names no cornerCAP.lib, so the kit is unknown")
    models = pathlib.Path(match.group(1))
    stdcells = models.parents[2] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for path in (models, stdcells):
        if not path.exists():
            raise BlockRunError(f"{path} is missing")
    return models, stdcells


def cmim_mismatch(models):
    """Sigma of one cap_cmim, relative, for 1 um2; the kit scales it by 1 / sqrt(area)."""
    path = models / "capacitors_mod_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error}") from error
    body = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", text, re.DOTALL | re.IGNORECASE)
    if not body:
        raise BlockRunError(f"{path} has no cap_cmim")
    spread = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body.group(1))
    scale = re.search(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", body.group(1))
    if not spread or not scale:
        raise BlockRunError(f"{path}: the cap_cmim mismatch is not the agauss / sqrt(area) form")
    return float(spread.group(1))


def run_deck(work, name, text):
    """Run one ngspice deck in work and return its 'name = value' figures."""
    work = pathlib.Path(work).resolve()
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=work,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL)
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise BlockRunError(f"block run {name}: ngspice exited with {result.returncode}; see {log}")
    trouble = re.search(r"(?im)^.*(error|timestep too small|simulation interrupted"
                        r"|transient op started).*$", output)
    if trouble:
        raise BlockRunError(f"block run {name}: '{trouble.group(0).strip()}'; see {log}")
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BlockRunError(f"block run {name}: {match.group(1)} is "
                                    f"'{match.group(2)}', not a number") from error
    return figures


def need(figures, name, run):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BlockRunError(f"block run {run} printed no number for {name}")
    return value


HEAD = """\
* {title}
.include {header}
.include {netlist}
.include {stdcells}
"""

# Devices on the floating nodes, their terminals on the conversion's levels
LEAK_DECK = HEAD + """
Vvdd vdd 0 {{vdd}}
Vvcm vcm 0 {vcm}
Vinp vinp 0 {{vref/2}}
Vinn vinn 0 {{vref/2}}
Vsweep sweep 0 0
{devices}
{units}
.options abstol=1e-15
.control
set wr_singlescale
set wr_vecnames
dc Vsweep {low} {high} {step}
wrdata leak.dat {meters}
ac lin 1 1g 1g
{unit_prints}
.endc
.end
"""

# Every node steps from the input to its reference and back, with the drivers of the cdac
STEP_DECK = HEAD + """
Vvdd vdd 0 {{vdd}}
Vrefp refp_src 0 {{vref}}
Rrefp refp_src refp_l 5
Lrefp refp_l refp 1n
Vrefn refn_src 0 0
Rrefn refn_src refn_l 5
Lrefn refn_l refn 1n
Vinp vinp_src 0 {{vref/2}}
Rinp vinp_src vinp 1k
Vinn vinn_src 0 {{vref/2}}
Rinn vinn_src vinn 1k
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 20k
Vg vg_src 0 pwl(0 {{vref/2+vdd}} 2n {{vref/2+vdd}} 2.5n 0)
Rg vg_src vg 50
Vgt vgt_src 0 pwl(0 {{{vcm}+vdd}} 1n {{{vcm}+vdd}} 1.5n 0)
Rgt vgt_src vgt 50
Vrun run_in 0 pwl(0 0 {first} 0 {first_end} {{vdd}})
Xrun run run_in vdd 0 sg13g2_buf_4
Vup up_in 0 pwl(0 0 {first} 0 {first_end} {{vdd}} {second} {{vdd}} {second_end} 0)
Vdown down_in 0 pwl(0 {{vdd}} {first} {{vdd}} {first_end} 0 {second} 0 {second_end} {{vdd}})
Xup up up_in vdd 0 sg13g2_buf_4
Xdown down down_in vdd 0 sg13g2_buf_4
Xdut vinp vinn vg vg topp topn vcm vgt refp refn
+ up up up up up up up up up up
+ down down down down down down down down down down
+ run vdd 0 cdac
* The operating point of the whole cdac fails at slow and typical without a node shunt.
* 10 Gohm on every node moves no node measurably in the 16 ns of this run.
.options method=gear reltol=1e-3 klu rshunt=1e10
.save {saved}
.control
tran 0.05n {stop}
set wr_singlescale
set wr_vecnames
wrdata step.dat {saved}
.endc
.end
"""

# Trip point by bisection, then the preamp's .noise at its integration bias
COMPARATOR_DECK = HEAD + """
.param vdiff=0
.param vdi={{0.75*vdd}}
.options sparse method=gear reltol=1e-4
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vsp srcp 0 {{{vcm}+vdiff/2}}
Vsn srcn 0 {{{vcm}-vdiff/2}}
Ctp srcp inp 3.3p
Ctn srcn inn 3.3p
Rbp srcp inp 10Meg
Rbn srcn inn 10Meg
Vck ckin 0 pulse(0 {{vdd}} 2n 1n 1n 24n 50n)
Xbuf clk ckin vddd 0 sg13g2_buf_2
Xdut inp inn clk outp outn vdda 0 comparator
Cwp outp 0 10f
Cwn outn 0 10f
.ic v(outp)=0 v(outn)={{vdd}}

Vnd vddn 0 {{vdd}}
Vnck nck 0 {{vdd}}
Vnin nin 0 dc {vcm} ac 1
Vnref nref 0 {vcm}
Xnpre nin nref nck ndp ndn vddn 0 comparator_preamp
Vndp ndp 0 {{vdi}}
Vndn ndn 0 {{vdi}}
Hndp nop 0 Vndp 1
Hndn non 0 Vndn 1

.control
noise v(nop,non) vnin dec 20 1k 100G
set noise_plot = noise1
save v(clk) v(outp) v(outn) v(xdut.dp) v(xdut.dn)
set low = -{span}
set high = {span}
repeat {halvings}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vdiff = $middle
  reset
  tran 20p 9n
  meas tran high_end find v(outp) at=8.5n
  meas tran low_end find v(outn) at=8.5n
  if high_end > low_end
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let trip = ($low + $high) / 2
echo "offset_v = $&trip"
meas tran supply find v(vdda) at=1n
let half = supply / 2
set half = "$&half"
meas tran t_clock when v(clk)=$half rise=1
let common = (v(xdut.dp) + v(xdut.dn)) / 2
meas tran t_middle when common=$half fall=1
let window = t_middle - t_clock
set window = "$&window"
echo "window_s = $window"
setplot $noise_plot
let f = frequency
let x = pi * f * $window
let weighted = inoise_spectrum * inoise_spectrum * (sin(x) / x) * (sin(x) / x)
let n = length(f)
let pairs = (f[1,n-1] - f[0,n-2]) * (weighted[1,n-1] + weighted[0,n-2]) / 2
let noise = sqrt(mean(pairs) * (n - 1))
echo "noise_v = $&noise"
.endc
.end
"""

# sample_boot over one frame a level, its VG loaded by the gates of the array's input switches
BOOT_DECK = HEAD + """
Vvdd vdd 0 {{vdd}}
Vin vin_src 0 pwl({levels})
Rin vin_src vin 1k
Vtrack track_in 0 pulse(0 {{vdd}} {delay} 0.2n 0.2n {high} {period})
Xtrack track track_in vdd 0 sg13g2_buf_4
Xboot vin vg track vdd 0 sample_boot
{loads}
.options method=gear reltol=1e-3
.save v(vg) v(vin)
.control
tran 0.2n {stop} 0 5n
set wr_singlescale
set wr_vecnames
wrdata boot.dat v(vg) v(vin)
.endc
.end
"""

# The input switches of every node at the gate drive that sample_boot gave each level
SWITCH_DECK = HEAD + """
Vvg vg 0 0
Vvin vin 0 0
Vnode node 0 0
{switches}
.control
{levels}
.endc
.end
"""

TRIP_SPAN = 12.8e-3

FIXED_NETS = {"vss": "0", "vdd": "vdd", "vcm": "vcm", "vgt": "0", "vgp": "0", "vgn": "0",
              "vinp": "vinp", "vinn": "vinn"}


def _meter(node):
    return "vm_" + node.replace(".", "_")


def leak_and_units(work, header, netlist_path, netlist, stdcells, vcm):
    """Leakage into each floating node against its level, and each cap_cmim size's
    capacitance at the corner."""
    floating = {top for top, _ in SIDES.values()} | {prefix + "v1" for _, prefix in SIDES.values()}
    lines, meters = [], []
    for number, words in enumerate(netlist.devices):
        terminals = []
        for net in (word.lower() for word in words[1:5]):
            if net in floating:
                terminals.append(f"d_{net}")
            elif net in FIXED_NETS:
                terminals.append(FIXED_NETS[net])
            else:
                raise BlockRunError(f"device {words[0]} on a floating node also meets {net}")
        lines.append(" ".join([f"Xleak{number}"] + terminals + words[5:]))
    for node in sorted(floating):
        if not any(f"d_{node}" in line.split() for line in lines):
            raise BlockRunError(f"the netlist has no device on {node}, so its leakage is unknown")
        lines.append(f"{_meter(node)} d_{node} sweep 0")
        meters.append(f"i({_meter(node)})")
    sizes = sorted({(width, length) for node_a, node_b, width, length in netlist.units
                    if {node_a, node_b} & floating})
    units, prints = [], []
    for number, (width, length) in enumerate(sizes):
        units += [f"Iunit{number} 0 unit{number} dc 0 ac 1",
                  f"Xunit{number} unit{number} 0 cap_cmim w={width}u l={length}u",
                  f"Runit{number} unit{number} 0 1g"]
        prints.append(f"let unit = imag(1 / v(unit{number})) / (2 * pi * 1e9)\n"
                      f"echo \"unit{number}_f = $&unit\"")
    figures = run_deck(work, "model_leak", LEAK_DECK.format(
        title="model block run: leakage of the floating nodes, unit capacitance",
        header=header, netlist=netlist_path, stdcells=stdcells, vcm=vcm,
        devices="\n".join(lines), units="\n".join(units), low=-0.1, high=1.1, step=0.05,
        meters=" ".join(meters), unit_prints="\n".join(prints)))
    try:
        data = read_wrdata(work / "leak.dat")
    except WaveformError as error:
        raise BlockRunError(f"block run model_leak: {error}") from error
    level = data.get("v-sweep", data.get("time"))
    tables = {}
    for node in sorted(floating):
        current = data.get(f"i({_meter(node)})")
        if current is None or level is None:
            raise BlockRunError(f"block run model_leak wrote no current of {node}")
        tables[node] = (level.copy(), current.copy())
    unit_farads = {size: need(figures, f"unit{number}_f", "model_leak")
                   for number, size in enumerate(sizes)}
    return tables, unit_farads


def driver_taus(work, header, netlist_path, stdcells, vcm):
    """Time constants of every node's driver from 10 to 90 % of a step, rising and falling."""
    first, second, stop = 4e-9, 10e-9, 16e-9
    nodes = [f"xdut.{prefix}{node}" for _, prefix in SIDES.values() for node in DRIVEN_NODES]
    saved = " ".join(f"v({node})" for node in nodes)
    run_deck(work, "model_step", STEP_DECK.format(
        title="model block run: driver steps of both arrays", header=header,
        netlist=netlist_path, stdcells=stdcells, vcm=vcm, first=first,
        first_end=first + 0.2e-9, second=second, second_end=second + 0.2e-9, stop=stop,
        saved=saved))
    try:
        data = read_wrdata(work / "step.dat")
    except WaveformError as error:
        raise BlockRunError(f"block run model_step: {error}") from error
    time = data["time"]
    rise, fall = {}, {}
    for node in nodes:
        wave = data.get(f"v({node})")
        if wave is None:
            raise BlockRunError(f"block run model_step wrote no v({node})")
        for start, stop_at in ((first, second), (second, stop)):
            window = (time >= start) & (time <= stop_at)
            begin, end = np.interp(start, time, wave), wave[window][-1]
            if abs(end - begin) < 0.2:
                continue
            tau = _edge_tau(time[window], wave[window], begin, end)
            (rise if end > begin else fall)[node.removeprefix("xdut.")] = tau
    for node in nodes:
        name = node.removeprefix("xdut.")
        if name not in rise and name not in fall:
            raise BlockRunError(f"block run model_step: {name} did not step")
    return rise, fall


def _edge_tau(time, wave, begin, end):
    share = (wave - begin) / (end - begin)
    crossings = []
    for level in (0.1, 0.9):
        above = np.nonzero(share >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise BlockRunError("block run model_step: a node step has no clean 10 to 90 % edge")
        index = above[0]
        crossings.append(np.interp(level, share[index - 1:index + 1], time[index - 1:index + 1]))
    return (crossings[1] - crossings[0]) / math.log(9)


def comparator_figures(work, header, netlist_path, stdcells, vcm):
    """Trip point (offset, volts) and input-referred noise (volts rms, an estimate from
    .noise over the preamp's integration window)."""
    figures = run_deck(work, "model_comparator", COMPARATOR_DECK.format(
        title="model block run: comparator trip point and noise", header=header,
        netlist=netlist_path, stdcells=stdcells, vcm=vcm, span=TRIP_SPAN, halvings=8))
    offset = need(figures, "offset_v", "model_comparator")
    if abs(offset) > 0.99 * TRIP_SPAN:
        raise BlockRunError(f"block run model_comparator: the trip point lies at the edge of the "
                            f"+-{TRIP_SPAN * 1e3:.1f} mV search, so the comparator never flipped there")
    noise = need(figures, "noise_v", "model_comparator")
    if noise <= 0:
        raise BlockRunError("block run model_comparator: the noise is not positive")
    return offset, noise


def switch_resistance(work, header, netlist_path, netlist, stdcells, vref):
    """On-resistance of each node's input switches against its input level, at the gate
    drive that sample_boot holds at the sampling instant."""
    levels = np.linspace(0.0, vref, 5)
    period, delay, high = 1e-6, 20e-9, 350e-9
    points = [f"0 {levels[0]:.4f}"]
    for number in range(1, len(levels)):
        points += [f"{number * period:.4e} {levels[number - 1]:.4f}",
                   f"{number * period + 1e-9:.4e} {levels[number]:.4f}"]
    loads = []
    for number, words in enumerate(sw for sw in netlist.switches if sw[2].lower() == "vgp"):
        loads.append(" ".join([f"Xload{number}", "vin", "vg", "vin", "0"] + words[5:]))
    if not loads:
        raise BlockRunError("the netlist has no input switch on VGP")
    run_deck(work, "model_boot", BOOT_DECK.format(
        title="model block run: sample_boot gate drive against the input level", header=header,
        netlist=netlist_path, stdcells=stdcells, levels=" ".join(points), delay=delay,
        high=high, period=period, stop=len(levels) * period, loads="\n".join(loads)))
    try:
        data = read_wrdata(work / "boot.dat")
    except WaveformError as error:
        raise BlockRunError(f"block run model_boot: {error}") from error
    sampling = [number * period + delay + high - 25e-9 for number in range(len(levels))]
    gate = np.interp(sampling, data["time"], data["v(vg)"])
    source = np.interp(sampling, data["time"], data["v(vin)"])

    switches, meters = [], {}
    for number, words in enumerate(netlist.switches):
        terminals = [word.lower() for word in words[1:5]]
        node = next(net for net in (terminals[0], terminals[2]) if net not in ("vinp", "vinn"))
        meters.setdefault(node, _meter(node))
        mapped = ["vin" if net in ("vinp", "vinn") else "vg" if net in ("vgp", "vgn")
                  else "0" if net == "vss" else f"s_{node}" for net in terminals]
        switches.append(" ".join([f"Xswitch{number}"] + mapped + words[5:]))
    for node, meter in meters.items():
        switches.append(f"{meter} s_{node} node 0")
    steps = []
    for number, (vg, vin) in enumerate(zip(gate, source)):
        steps += [f"alter Vvg dc={vg:.5f}", f"alter Vvin dc={vin:.5f}",
                  f"alter Vnode dc={vin + 1e-3:.5f}", "op"]
        steps += [f"let ohms = 1e-3 / abs(i({meter}))\necho \"r_{number}_{node} = $&ohms\""
                  for node, meter in meters.items()]
    figures = run_deck(work, "model_switch", SWITCH_DECK.format(
        title="model block run: input switch resistance", header=header,
        netlist=netlist_path, stdcells=stdcells, switches="\n".join(switches),
        levels="\n".join(steps)))
    tables = {}
    for node in meters:
        ohms = [need(figures, f"r_{number}_{node}", "model_switch") for number in range(len(levels))]
        tables[node] = (source.copy(), np.array(ohms))
    return tables


def gather(work, header, netlist_path, vref, temperature_c, comparator=True, tracking=True):
    """Every block run at this corner, and the model's parameters from them."""
    work = pathlib.Path(work)
    header, netlist_path = pathlib.Path(header).resolve(), pathlib.Path(netlist_path).resolve()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        header_text = pathlib.Path(header).read_text()
        netlist_text = pathlib.Path(netlist_path).read_text()
    except OSError as error:
        raise BlockRunError(f"cannot read the header or the netlist: {error}") from error
    models, stdcells = kit_folders(header_text)
    vcm = vref / 2
    try:
        netlist = read_array_netlist(netlist_text)
        check_units(netlist)
    except ModelError as error:
        raise BlockRunError(str(error)) from error
    tables, unit_farads = leak_and_units(work, header, netlist_path, netlist, stdcells, vcm)
    rise, fall = driver_taus(work, header, netlist_path, stdcells, vcm)
    offset = noise = 0.0
    if comparator:
        offset, noise = comparator_figures(work, header, netlist_path, stdcells, vcm)
    switches = {}
    if tracking:
        switches = switch_resistance(work, header, netlist_path, netlist, stdcells, vref)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    parameters = Parameters(vref=vref, temperature_c=temperature_c, unit_farads=unit_farads,
                            mismatch_sigma_um=cmim_mismatch(models), comparator_offset=offset,
                            comparator_noise=noise, tau_rise=rise, tau_fall=fall,
                            leak_tables=tables, vcm=vcm, switch_tables=switches)
    return netlist, parameters, cpu
