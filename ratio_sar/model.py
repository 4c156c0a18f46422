"""Behavioural model of the split-MSB SAR converter, solved by charge balance."""
from dataclasses import dataclass, field
import re

import numpy as np

BITS = 10
MID_CODE = 2 ** (BITS - 1)
BOLTZMANN = 1.380649e-23

# Array nodes of one side, in the order used for every vector below
BINARY_NODES = [f"p{bit}" for bit in range(9, 0, -1)]
DRIVEN_NODES = BINARY_NODES + ["pb", "pc"]
FLOATING_NODES = ["top", "v1"]
SIDES = {"p": ("topp", "xp_"), "n": ("topn", "xn_")}

# Unit counts the split-MSB array must hold between each pair of its nodes
EXPECTED_UNITS = {("top", f"p{bit}"): 2 ** (bit - 1) for bit in range(1, 10)}
EXPECTED_UNITS.update({("top", "v1"): 2, ("v1", "pb"): 1, ("v1", "pc"): 1})

# Frame timing: decisions at the rising edges of clocks 9 to 18, sampling at clock 7
PERIOD = 50e-9
FIRST_DECISION = 2 * PERIOD
FIRST_SETTLE = 48.5e-9
SETTLE = 23.5e-9
FRAME = 20 * PERIOD
TRACK_TIME = 6.5 * PERIOD


class ModelError(ValueError):
    """The model cannot be built from what it was given."""


@dataclass
class ArrayNetlist:
    """Capacitors of both arrays, as read from the cdac netlist.

    units holds one (node_a, node_b, width_um, length_um) a cap_cmim instance and
    parasitics one (node_a, node_b, farads) a plain capacitor, with node names global
    over both sides (topp, xp_p9, ..., topn, xn_pc) and every other net left as it is.
    """
    units: list
    parasitics: list
    devices: list = field(default_factory=list)
    switches: list = field(default_factory=list)


@dataclass
class Parameters:
    """Block figures at one corner. Every voltage is in volts and every time in seconds."""
    vref: float
    temperature_c: float
    unit_farads: dict
    mismatch_sigma_um: float
    comparator_offset: float = 0.0
    comparator_noise: float = 0.0
    tau_rise: dict = field(default_factory=dict)
    tau_fall: dict = field(default_factory=dict)
    leak_tables: dict = field(default_factory=dict)
    vcm: float = 0.5
    switch_tables: dict = field(default_factory=dict)
    source_ohms: float = 1e3

    def check(self):
        numbers = [self.vref, self.vcm, self.temperature_c, self.mismatch_sigma_um,
                   self.comparator_offset, self.comparator_noise]
        numbers += list(self.unit_farads.values())
        numbers += list(self.tau_rise.values()) + list(self.tau_fall.values())
        for table in [*self.leak_tables.values(), *self.switch_tables.values()]:
            numbers += [value for column in table for value in column]
        for value in numbers:
            if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
                raise ModelError(f"parameter {value!r} is not a finite number")
        if self.vref <= 0 or self.mismatch_sigma_um < 0 or self.comparator_noise < 0:
            raise ModelError("vref must be positive, mismatch and noise not negative")
        if any(min(ohms) <= 0 for _, ohms in self.switch_tables.values()):
            raise ModelError("a switch resistance is not positive")
        if not self.unit_farads or min(self.unit_farads.values()) <= 0:
            raise ModelError("no positive unit capacitance")


def _subckt_lines(text, name):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    inside = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = []
            continue
        if inside is not None:
            if words[0].lower() == ".ends":
                return inside
            inside.append(words)
    raise ModelError(f"the netlist has no subcircuit {name}")


def _size_um(token, key):
    match = re.fullmatch(rf"{key}=([0-9.eE+-]+)(u?)", token, re.IGNORECASE)
    if not match:
        return None
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def _spice_number(token):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)", token, re.IGNORECASE)
    if not match:
        raise ModelError(f"'{token}' is not a capacitance")
    return float(match.group(1)) * scales.get(match.group(2).lower(), 1.0)


def read_array_netlist(text, subckt="cdac"):
    """Capacitors of the flat cdac subcircuit (as extracted) and the MOSFETs on its
    floating nodes, which carry their leakage."""
    floating = {f"{prefix}v1" for _, prefix in SIDES.values()} | {top for top, _ in SIDES.values()}
    driven = {_global(side, node) for side in SIDES for node in DRIVEN_NODES}
    units, parasitics, devices, switches = [], [], [], []
    for words in _subckt_lines(text, subckt.lower()):
        name = words[0].lower()
        lowered = [word.lower() for word in words]
        if "cap_cmim" in lowered:
            place = lowered.index("cap_cmim")
            if place != 3:
                raise ModelError(f"cannot read the cap_cmim line '{' '.join(words)}'")
            width = length = None
            for token in words[4:]:
                width = _size_um(token, "w") if width is None else width
                length = _size_um(token, "l") if length is None else length
            if width is None or length is None:
                raise ModelError(f"cap_cmim '{words[0]}' has no w and l")
            if lowered[1] != lowered[2]:
                units.append((lowered[1], lowered[2], width, length))
        elif name.startswith("c"):
            if len(words) < 4:
                raise ModelError(f"cannot read the capacitor line '{' '.join(words)}'")
            if lowered[1] != lowered[2]:
                parasitics.append((lowered[1], lowered[2], _spice_number(words[3])))
        elif name.startswith("x") and len(words) > 5 and lowered[5].startswith("sg13_lv_"):
            if floating & {lowered[1], lowered[3]}:
                devices.append(words)
            if lowered[2] in ("vgp", "vgn") and driven & {lowered[1], lowered[3]}:
                switches.append(words)
    return ArrayNetlist(units, parasitics, devices, switches)


def _global(side, node):
    top, prefix = SIDES[side]
    return top if node == "top" else prefix + node


def check_units(netlist):
    """Raise ModelError unless every pair of array nodes holds its units."""
    counts = {}
    for node_a, node_b, _, _ in netlist.units:
        counts[frozenset((node_a, node_b))] = counts.get(frozenset((node_a, node_b)), 0) + 1
    for side in SIDES:
        for (node_a, node_b), expected in EXPECTED_UNITS.items():
            pair = frozenset((_global(side, node_a), _global(side, node_b)))
            found = counts.get(pair, 0)
            if found == 0:
                raise ModelError(f"the netlist has no cap_cmim between {' and '.join(sorted(pair))}")
            if found != expected:
                raise ModelError(f"{' to '.join(sorted(pair))} holds {found} units, "
                                 f"the array needs {expected}")


class SarModel:
    """The converter's transfer for a set of mismatch draws.

    Each draw scales every cap_cmim unit by its own normal factor. The top plates and
    V1 float after sampling, so for each draw the charge balance
    M dV_float = B dV_driven gives the gain G = M^-1 B from every driven node to every
    floating node.
    """

    def __init__(self, netlist, parameters, draws=1, seed=1, mismatch=True):
        parameters.check()
        check_units(netlist)
        self.parameters = parameters
        self.draws = draws
        self.floating = [_global(side, node) for side in SIDES for node in FLOATING_NODES]
        self.driven = [_global(side, node) for side in SIDES for node in DRIVEN_NODES]
        index = {node: place for place, node in enumerate(self.floating + self.driven)}
        floating_count = len(self.floating)
        size = len(index)

        # fixed parasitics, shared by every draw
        fixed = np.zeros((size, size))
        ground = np.zeros(floating_count)
        for node_a, node_b, farads in netlist.parasitics:
            self._stamp(fixed, ground, index, node_a, node_b, farads)

        # cap_cmim units, one normal factor each a draw
        rng = np.random.default_rng(seed)
        matrix = np.repeat(fixed[None], draws, axis=0)
        ground = np.repeat(ground[None], draws, axis=0)
        units = [unit for unit in netlist.units if set(unit[:2]) & set(self.floating)]
        nominal = np.zeros(len(units))
        sigma = np.zeros(len(units))
        for number, (node_a, node_b, width, length) in enumerate(units):
            key = (width, length)
            if key not in parameters.unit_farads:
                raise ModelError(f"no capacitance for a {width} x {length} um cap_cmim")
            nominal[number] = parameters.unit_farads[key]
            sigma[number] = parameters.mismatch_sigma_um / np.sqrt(width * length)
        factors = np.ones((draws, len(units)))
        if mismatch:
            factors += sigma * rng.standard_normal((draws, len(units)))
        values = nominal * factors
        for number, (node_a, node_b, _, _) in enumerate(units):
            self._stamp(matrix, ground, index, node_a, node_b, values[:, number])

        # every capacitor on each driven node and on each side, for the tracking lag
        self.track_capacitance = {node: 0.0 for node in self.driven}
        tracked = {node: 0.0 for node in SIDES}
        for node_a, node_b, width, length in netlist.units:
            farads = parameters.unit_farads.get((width, length), 0.0)
            self._add_tracked(tracked, node_a, node_b, farads)
        for node_a, node_b, farads in netlist.parasitics:
            self._add_tracked(tracked, node_a, node_b, farads)
        self.side_capacitance = tracked

        # charge balance of the floating nodes
        floating_matrix = -matrix[:, :floating_count, :floating_count]
        diagonal = matrix[:, :floating_count, :].sum(axis=2) + ground
        for place in range(floating_count):
            floating_matrix[:, place, place] = diagonal[:, place]
        coupling = matrix[:, :floating_count, floating_count:]
        self.balance = floating_matrix
        self.gain = np.linalg.solve(floating_matrix, coupling)
        self.node_capacitance = diagonal

        # differential top plate against each driven node
        top_p, top_n = self.floating.index("topp"), self.floating.index("topn")
        self.top_gain = self.gain[:, top_p, :] - self.gain[:, top_n, :]
        self._code_levels()

    @staticmethod
    def _stamp(matrix, ground, index, node_a, node_b, value):
        floating_count = ground.shape[-1]
        place_a, place_b = index.get(node_a), index.get(node_b)
        for here, there in ((place_a, place_b), (place_b, place_a)):
            if here is None or here >= floating_count:
                continue
            if there is None:
                ground[..., here] += value
            else:
                matrix[..., here, there] += value

    def _add_tracked(self, tracked, node_a, node_b, farads):
        for node in (node_a, node_b):
            if node in self.track_capacitance:
                self.track_capacitance[node] += farads
            for side, (_, prefix) in SIDES.items():
                if node.startswith(prefix):
                    tracked[side] += farads

    def tone(self, amplitude, cycles, length, phase=0.3):
        """Samples of a coherent tone at one a frame, and the level each driven node holds
        at its sampling instant, one row a node.

        Each node tracks its side's input through its switch and the source as a first-order
        RC for TRACK_TIME, from the level the last conversion left on it, so a node whose
        switch is slow keeps part of that level."""
        parameters = self.parameters
        vref = parameters.vref
        omega = 2 * np.pi * cycles / (length * FRAME)
        angle = 2 * np.pi * cycles * np.arange(length) / length + phase
        vin = amplitude * np.sin(angle)
        left = self.node_levels(ideal_codes(np.roll(vin, 1), vref)) * vref
        levels = np.empty((len(self.driven), length))
        for place, node in enumerate(self.driven):
            if node not in parameters.switch_tables:
                raise ModelError(f"no switch resistance for {node}, so a moving input cannot be tracked")
            side = "p" if node.startswith(SIDES["p"][1]) else "n"
            sign = 1.0 if side == "p" else -1.0
            inputs, ohms = parameters.switch_tables[node]
            # an input switch's resistance grows about exponentially as its drive falls
            resistance = np.exp(np.interp(vref / 2 + sign * vin / 2, inputs, np.log(ohms)))
            tau = (resistance * self.track_capacitance[node]
                   + parameters.source_ohms * self.side_capacitance[side])
            lag = np.arctan(omega * tau)
            swing = sign * amplitude / 2 / np.sqrt(1 + (omega * tau) ** 2)
            settled = vref / 2 + swing * np.sin(angle - lag)
            at_start = vref / 2 + swing * np.sin(angle - omega * TRACK_TIME - lag)
            levels[place] = settled + (left[:, place] - at_start) * np.exp(-TRACK_TIME / tau)
        return vin, levels

    def node_levels(self, code):
        """Driven node levels (0 or 1 times vref) for integer codes, P side then N side."""
        code = np.asarray(code)
        bits = [(code >> bit) & 1 for bit in range(9, 0, -1)]
        lsb = code & 1
        p_side = bits + [lsb, np.zeros_like(code)]
        n_side = [1 - bit for bit in bits] + [1 - lsb, np.ones_like(code)]
        return np.stack(p_side + n_side, axis=-1).astype(float)

    def _code_levels(self):
        codes = np.arange(2 ** BITS)
        levels = self.node_levels(codes) * self.parameters.vref
        # per draw, per code: the part of each floating node set by the DAC
        self.float_levels = np.einsum("dfj,cj->dcf", self.gain, levels)
        self.levels = self.float_levels[..., self.floating.index("topp")] - \
            self.float_levels[..., self.floating.index("topn")]
        side_p = np.array([name in self._side_nodes("p") for name in self.driven])
        self.input_gain_p = self.gain[:, :, side_p].sum(axis=2)
        self.input_gain_n = self.gain[:, :, ~side_p].sum(axis=2)

    def _side_nodes(self, side):
        return {_global(side, node) for node in DRIVEN_NODES}

    def _settling(self, time):
        """Unsettled part of each driven node's step after time, rising and falling."""
        parameters = self.parameters
        rise = np.array([np.exp(-time / parameters.tau_rise[node]) if node in parameters.tau_rise
                         else 0.0 for node in self.driven])
        fall = np.array([np.exp(-time / parameters.tau_fall[node]) if node in parameters.tau_fall
                         else 0.0 for node in self.driven])
        return rise, fall

    def _first_trial_residue(self, vinp, vinn):
        """Floating-node error left by the MSB trial's step from the sampled input."""
        vref = self.parameters.vref
        rise, fall = self._settling(FIRST_SETTLE)
        target = self.node_levels(np.array(MID_CODE)) * vref
        factor = np.where(target > 0.5 * vref, rise, fall)
        side_p = np.array([node in self._side_nodes("p") for node in self.driven])
        weighted = self.gain * factor
        from_input = (weighted[:, :, side_p].sum(axis=2)[:, :, None] * vinp
                      + weighted[:, :, ~side_p].sum(axis=2)[:, :, None] * vinn)
        return from_input - (weighted @ target)[:, :, None]

    def _trial_residues(self):
        """Floating-node error left after SETTLE by setting bit and, when the bit
        above was rejected, by clearing that one, per draw."""
        vref = self.parameters.vref
        rise, fall = self._settling(SETTLE)
        column = {bit: self.driven.index(_global("p", f"p{bit}" if bit else "pb")) for bit in range(BITS - 1)}
        offset = len(DRIVEN_NODES)
        set_error, clear_error = {}, {}
        for bit in range(BITS - 1):
            p_node, n_node = column[bit], column[bit] + offset
            set_error[bit] = vref * (-self.gain[:, :, p_node] * rise[p_node]
                                     + self.gain[:, :, n_node] * fall[n_node])
            if bit + 1 in column:
                p_above, n_above = column[bit + 1], column[bit + 1] + offset
                clear_error[bit] = vref * (self.gain[:, :, p_above] * fall[p_above]
                                           - self.gain[:, :, n_above] * rise[n_above])
        return set_error, clear_error

    def convert(self, vin, sampled=None, noise=False, seed=2, chunk=8192):
        """Codes for differential inputs vin (volts), one row a draw. sampled holds the
        driven nodes' levels at the sampling instant (from tone) where they did not settle
        to the input."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        if vin.ndim != 1 or not np.all(np.isfinite(vin)):
            raise ModelError("the inputs must be one row of finite numbers")
        if sampled is not None:
            sampled = np.asarray(sampled, dtype=float)
            if sampled.shape != (len(self.driven), vin.size) or not np.all(np.isfinite(sampled)):
                raise ModelError("the sampled levels must be finite, one row a driven node")
        rng = np.random.default_rng(seed)
        codes = np.empty((self.draws, vin.size), dtype=int)
        for start in range(0, vin.size, chunk):
            part = slice(start, start + chunk)
            codes[:, part] = self._convert_chunk(vin[part], None if sampled is None else sampled[:, part],
                                                 noise, rng)
        return codes

    def _convert_chunk(self, vin, sampled, noise, rng):
        parameters = self.parameters
        vref = parameters.vref
        draws, samples = self.draws, vin.size
        vinp = vref / 2 + vin / 2
        vinn = vref / 2 - vin / 2
        top_p, top_n = self.floating.index("topp"), self.floating.index("topn")
        inverse = np.linalg.inv(self.balance)

        # floating nodes after sampling, less the part the DAC sets
        if sampled is None:
            offset = -(self.input_gain_p[:, :, None] * vinp + self.input_gain_n[:, :, None] * vinn)
        else:
            offset = -(self.gain @ sampled)
        if noise:
            temperature = parameters.temperature_c + 273.15
            charge = rng.standard_normal((draws, len(self.floating), samples))
            charge *= np.sqrt(BOLTZMANN * temperature * self.node_capacitance)[:, :, None]
            offset += inverse @ charge

        # levels of the floating nodes at the sampling instant
        base = np.empty((len(self.floating), samples))
        for place, node in enumerate(self.floating):
            if node in ("topp", "topn"):
                base[place] = parameters.vcm
            else:
                base[place] = vinp if node.startswith("xp_") else vinn

        set_error, clear_error = self._trial_residues()
        leaking = [(place, parameters.leak_tables[node]) for place, node in enumerate(self.floating)
                   if node in parameters.leak_tables]
        leak_charge = np.zeros((draws, len(self.floating), samples))
        code = np.zeros((draws, samples), dtype=int)
        rejected = np.zeros((draws, samples), dtype=bool)
        for step, bit in enumerate(range(BITS - 1, -1, -1)):
            trial = code | (1 << bit)
            floating = np.take_along_axis(self.float_levels, trial[:, :, None], axis=1)
            floating = np.moveaxis(floating, 2, 1) + offset
            if leaking:
                floating += inverse @ leak_charge

            # unsettled steps of the nodes that moved for this trial
            if step == 0:
                floating += self._first_trial_residue(vinp, vinn)
            else:
                floating += set_error[bit][:, :, None]
                if bit in clear_error:
                    floating += clear_error[bit][:, :, None] * rejected[:, None, :]

            decision = floating[:, top_p] - floating[:, top_n] + parameters.comparator_offset
            if noise and parameters.comparator_noise > 0:
                decision += parameters.comparator_noise * rng.standard_normal((draws, samples))
            keep = decision < 0
            code = np.where(keep, trial, code)
            rejected = ~keep

            # leakage until the next decision
            duration = FIRST_DECISION if step == 0 else PERIOD
            for place, (voltage, current) in leaking:
                level = floating[:, place] + base[place]
                leak_charge[:, place] += np.interp(level, voltage, current) * duration
        return code


def ideal_codes(vin, vref, bits=BITS):
    lsb = 2 * vref / 2 ** bits
    return np.clip(np.floor(np.asarray(vin) / lsb).astype(int) + 2 ** (bits - 1), 0, 2 ** bits - 1)
