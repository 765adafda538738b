# ==============================================================================
# evloop.py  Event-driven model of the closed loop
# ==============================================================================

import bisect
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from model import params
from model.transfer import TRIM_BASE

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
FRAC_ONE = 1 << 16
K_ONE = 1 << 6
CODES = 1024

# The pump loses compliance this close to either rail, so vtune stops there
RAIL_MARGIN = 0.1

# The flop samples the level of fb, which stays high for this long after its edge
FEEDBACK_HIGH = PERIOD / 2

NOISE_BLOCK = 4096


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Controls and results
# ------------------------------------------------------------------------------

@dataclass
class Controls:
    band: int = 16
    pump_trim: int = TRIM_BASE
    bbpd_trim: int = params.FLOP_MID
    hold: int = 0
    mc: int = 1
    code: int = 0
    bias_en: int = 1

    def check(self):
        limits = {"band": params.BANDS, "pump_trim": params.TRIM_CODES, "bbpd_trim": 2 * params.FLOP_MID,
                  "hold": 2, "mc": 2, "code": CODES, "bias_en": 2}
        for name, top in limits.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < top:
                raise LoopError(f"control {name} = {value!r} is outside 0 to {top - 1}")
        return self


@dataclass
class Cycle:
    reference: float                                   # the reference edge that opened the cycle
    divider_edges: list = field(default_factory=list)  # prescaler output edges up to the next reference edge
    decision: int | None = None                        # flop output for the opening reference edge
    error: float | None = None                         # fb minus ref for that edge's nearest fb edge
    vtune: float = 0.0                                 # at the closing reference edge


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

class Filter:
    """R1 in series with C1, across C2 (the whole vtune node), and the hold switches to vmid.

    Every step integrates the node equations exactly for a constant pump current and
    also returns the time integral of vtune, which the oscillator phase needs.
    """

    def __init__(self, r1, c1, c2, hold_ohm, vmid):
        self.r1, self.c1, self.c2, self.vmid = r1, c1, c2, vmid
        self.total = c1 + c2
        self.tau = r1 * c1 * c2 / self.total

        # Held, each capacitor also sees its own switch to vmid
        a11 = -1 / (r1 * c1) - 1 / (hold_ohm * c1)
        a12 = 1 / (r1 * c1)
        a21 = 1 / (r1 * c2)
        a22 = -1 / (r1 * c2) - 1 / (hold_ohm * c2)
        matrix = np.array([[a11, a12], [a21, a22]])
        rates, vectors = np.linalg.eig(matrix)
        self.rates = [float(rate) for rate in rates.real]
        self.vectors = [[float(item) for item in row] for row in vectors.real]
        self.inverse = [[float(item) for item in row] for row in np.linalg.inv(vectors.real)]
        self.held_gain = [float(item) for item in -np.linalg.inv(matrix) @ np.array([0.0, 1 / c2])]

    def step(self, v1, v2, current, held, dt):
        if dt <= 0:
            return v1, v2, 0.0
        if not held:
            return self._free(v1, v2, current, dt)
        return self._held(v1, v2, current, dt)

    def _free(self, v1, v2, current, dt):
        charge = self.c1 * v1 + self.c2 * v2
        across = v2 - v1
        settled = current * self.tau / self.c2
        decay = math.exp(-dt / self.tau)
        across_end = settled + (across - settled) * decay
        v2_end = (charge + current * dt + self.c1 * across_end) / self.total
        area = (charge * dt + current * dt * dt / 2
                + self.c1 * (settled * dt + (across - settled) * self.tau * (1 - decay))) / self.total
        return v2_end - across_end, v2_end, area

    def _held(self, v1, v2, current, dt):
        (v00, v01), (v10, v11) = self.vectors
        (w00, w01), (w10, w11) = self.inverse
        rate0, rate1 = self.rates
        final1 = self.vmid + self.held_gain[0] * current
        final2 = self.vmid + self.held_gain[1] * current
        start1, start2 = v1 - final1, v2 - final2
        mode0, mode1 = w00 * start1 + w01 * start2, w10 * start1 + w11 * start2
        decay0, decay1 = math.exp(rate0 * dt), math.exp(rate1 * dt)
        end1 = final1 + v00 * mode0 * decay0 + v01 * mode1 * decay1
        end2 = final2 + v10 * mode0 * decay0 + v11 * mode1 * decay1
        area = final2 * dt + v10 * mode0 * (decay0 - 1) / rate0 + v11 * mode1 * (decay1 - 1) / rate1
        return end1, end2, area


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class Loop:
    """The loop stepped from reference edge to reference edge under the logic's controls.

    Time is in seconds from reset. Reference edge k lies at first_reference + k PERIOD plus
    any phase step applied. The divider's count starts at start_count ckpre periods into a
    16-period cycle, and vtune starts on both capacitors at vtune (vmid by default).
    """

    def __init__(self, corner, seed=1, vtune=None, first_reference=PERIOD, start_count=0.0, controls=None,
                 noise=True):
        corner.check()
        self.corner = corner
        osc = corner.oscillator
        self.filter = Filter(corner.filter.r1_ohm, corner.filter.c1_farad, osc.vtune_farad,
                             corner.filter.hold_ohm, osc.vmid)
        self.rail_low, self.rail_high = RAIL_MARGIN, 2 * osc.vmid - RAIL_MARGIN
        self.curves = {}
        self.random = np.random.default_rng(seed)
        self.noise = noise
        self.draws = deque()

        start = osc.vmid if vtune is None else float(vtune)
        if not math.isfinite(start) or not self.rail_low <= start <= self.rail_high:
            raise LoopError(f"start vtune {vtune!r} is outside {self.rail_low:.2f} to {self.rail_high:.2f} V")
        if not 0 <= start_count < 16 or not first_reference > 0:
            raise LoopError("the divider must start within its count and the first reference edge after reset")
        self.v1 = self.v2 = start
        self.time = 0.0
        self.controls = (controls or Controls()).check()
        self.flop_trim = self.controls.bbpd_trim

        # Divider state: ckpre periods since its last output edge, and the count in progress
        self.count_phase = float(start_count)
        self.count = None if start_count < corner.divider.mc_sample_periods else 16

        # Reference and detector
        self.first_reference = first_reference
        self.shift = 0.0
        self.index = 0
        self.up = self.down = False
        self.reset_end = None
        self.feedback = []
        self.pending = []
        self.last_reference = None

    # --------------------------------------------------------------------------
    # Inputs
    # --------------------------------------------------------------------------

    def reference_edge(self, index):
        return self.first_reference + index * PERIOD + self.shift

    def phase_step(self, seconds):
        """Delay every later reference edge by seconds."""
        if not math.isfinite(seconds) or abs(seconds) >= PERIOD / 2:
            raise LoopError(f"a reference phase step of {seconds!r} s is not allowed")
        self.shift += seconds

    def _gauss(self, sigma):
        if not self.noise or sigma == 0:
            return 0.0
        if not self.draws:
            self.draws.extend(self.random.standard_normal(NOISE_BLOCK).tolist())
        return sigma * self.draws.popleft()

    # --------------------------------------------------------------------------
    # Oscillator
    # --------------------------------------------------------------------------

    def _curve(self, band):
        if band not in self.curves:
            volts, hertz = self.corner.oscillator.points(band)
            self.curves[band] = ([float(volt) for volt in volts], [float(value) for value in hertz])
        return self.curves[band]

    def frequency(self, vtune):
        """Oscillator frequency and its slope at vtune, flat beyond the measured window."""
        volts, curve = self._curve(self.controls.band)
        if vtune <= volts[0]:
            return curve[0], 0.0
        if vtune >= volts[-1]:
            return curve[-1], 0.0
        index = bisect.bisect_right(volts, vtune) - 1
        slope = (curve[index + 1] - curve[index]) / (volts[index + 1] - volts[index])
        return curve[index] + slope * (vtune - volts[index]), slope

    def _current(self):
        pump = self.corner.pump
        trim = self.controls.pump_trim
        return self.up * pump.up_amps[trim] - self.down * pump.down_amps[trim]

    def _project(self, dt):
        """vtune at both nodes, the ckpre periods gained after dt with nothing switching, and their rate then."""
        held = bool(self.controls.hold)
        v1, v2, area = self.filter.step(self.v1, self.v2, self._current(), held, dt)
        if not self.controls.bias_en:
            return v1, v2, 0.0, 0.0
        hertz, slope = self.frequency(self.v2)
        return v1, v2, (hertz * dt + slope * (area - self.v2 * dt)) / 2, (hertz + slope * (v2 - self.v2)) / 2

    def _advance(self, dt):
        v1, v2, gained, _ = self._project(dt)
        low, high = self.rail_low, self.rail_high
        self.v1, self.v2 = min(max(v1, low), high), min(max(v2, low), high)
        self.count_phase += gained
        self.time += dt

    def _time_to(self, target, limit):
        """Time from now until the count reaches target, or None if not before limit."""
        if limit <= 0 or self._project(limit)[2] < target:
            return None
        low, high = 0.0, limit
        hertz, _ = self.frequency(self.v2)
        guess = min(limit, max(0.0, 2 * target / hertz)) if hertz > 0 else limit / 2
        for _ in range(60):
            _, _, gained, rate = self._project(guess)
            if abs(gained - target) < 1e-9:
                return guess
            if gained < target:
                low = guess
            else:
                high = guess
            step = guess + (target - gained) / rate if rate > 0 else (low + high) / 2
            guess = step if low < step < high else (low + high) / 2
        return guess

    # --------------------------------------------------------------------------
    # Detector
    # --------------------------------------------------------------------------

    def _detector(self, side):
        """A reference or fb edge at the present time; an edge during the reset pulse or hold is lost."""
        if self.reset_end is not None or self.controls.hold:
            return
        if side == "ref":
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            self.reset_end = self.time + self.corner.pump.reset_s

    def _divider_edge(self):
        self.count_phase -= self.count
        self.count = None
        output = self.time + self.corner.divider.delay_s
        feedback = output + self.corner.dtc.delay(self.controls.code) + self._gauss(self.corner.edge_jitter_s)
        bisect.insort(self.pending, feedback)
        return output

    # --------------------------------------------------------------------------
    # Cycle
    # --------------------------------------------------------------------------

    def cycle(self, controls):
        """Run up to and through the next reference edge under controls.

        The returned Cycle holds the prescaler output edges on the way and the flop's
        decision on the reference edge that the previous call ended on.
        """
        previous_trim = self.flop_trim
        self.controls = controls.check()
        self.flop_trim = controls.bbpd_trim
        if self.controls.hold:
            self.up = self.down = False
            self.reset_end = None
        stop = self.reference_edge(self.index)
        result = Cycle(reference=self.last_reference)
        sample_at = self.corner.divider.mc_sample_periods

        while True:
            # Next fixed event: a fb edge, the end of the reset pulse or the reference edge
            fixed, kind = stop, "ref"
            if self.pending and self.pending[0] < fixed:
                fixed, kind = self.pending[0], "fb"
            if self.reset_end is not None and self.reset_end <= fixed:
                fixed, kind = self.reset_end, "reset"

            # A divider event before it: the modulus sample or the output edge
            target = sample_at if self.count is None else self.count
            before = self._time_to(target - self.count_phase, fixed - self.time)
            if before is not None:
                self._advance(before)
                if self.count is None:
                    self.count = 15 + self.controls.mc
                else:
                    result.divider_edges.append(self._divider_edge())
                continue

            self._advance(fixed - self.time)
            if kind == "fb":
                self.feedback.append(self.pending.pop(0))
                self._detector("fb")
            elif kind == "reset":
                self.up = self.down = False
                self.reset_end = None
            else:
                break

        self._detector("ref")
        if self.last_reference is not None:
            result.decision = self._decide(self.last_reference, previous_trim)
            result.error = self._error(self.last_reference)
        self.last_reference = stop
        self.index += 1
        self.feedback = self.feedback[-4:]
        result.vtune = self.v2
        return result

    def _decide(self, reference, trim):
        flop = self.corner.flop
        threshold = flop.offset_s + (trim - params.FLOP_MID) * flop.trim_step_s + self._gauss(flop.noise_s)
        sample = reference + threshold
        before = [edge for edge in self.feedback if edge < sample]
        return int(bool(before) and sample - before[-1] < FEEDBACK_HIGH)

    def _error(self, reference):
        edges = [edge for edge in self.feedback if abs(edge - reference) < PERIOD / 2]
        return min(edges, key=lambda edge: abs(edge - reference)) - reference if edges else None


# ------------------------------------------------------------------------------
# Accumulator
# ------------------------------------------------------------------------------

class Accumulator:
    """The first-order accumulator and its two-stage code pipeline, cycle for cycle as the logic.

    mc and code after reference edge j come from the accumulator update made at edge j - 2.
    """

    def __init__(self, frac_word, k_word=40960, integer_mode=False, hold_code=512):
        if not 0 <= frac_word < FRAC_ONE or not 0 <= k_word < FRAC_ONE or not 0 <= hold_code < CODES:
            raise LoopError(f"frac {frac_word}, K {k_word} or hold code {hold_code} is out of range")
        self.frac, self.k_word, self.integer_mode, self.hold_code = frac_word, k_word, integer_mode, hold_code
        self.acc, self.carry, self.held = 0, 1, False
        self.partial, self.partial_carry, self.partial_held = 0, 1, False
        self.mc, self.code = 1, 0

    def clock(self):
        total = self.acc + self.frac
        code = min(CODES - 1, (self.partial + (1 << 21)) >> 22)
        self.mc, self.code = self.partial_carry, self.hold_code if self.partial_held else code
        self.partial, self.partial_carry, self.partial_held = self.k_word * self.acc, self.carry, self.held
        self.acc = 0 if self.integer_mode else total % FRAC_ONE
        self.carry = int(self.integer_mode or total >= FRAC_ONE)
        self.held = self.integer_mode
        return self.mc, self.code


def run(corner, frac_word, cycles, k_word=None, integer_mode=False, hold_code=512, band=16, pump_trim=TRIM_BASE,
        **options):
    """A fixed-band loop under the model's own accumulator; the Cycle of every reference edge."""
    if k_word is None:
        k_word = round(corner_gain(corner, frac_word) * K_ONE)
    accumulator = Accumulator(frac_word, k_word, integer_mode, hold_code)
    loop = Loop(corner, **options)
    history = [loop.cycle(Controls(band=band, pump_trim=pump_trim))]
    for _ in range(cycles):
        mc, code = accumulator.clock()
        history.append(loop.cycle(Controls(band=band, pump_trim=pump_trim, mc=mc, code=code)))
    return history


def corner_gain(corner, frac_word):
    """K, in codes per ckpre period, from the DTC's mean step at the ratio's ckpre period."""
    ckpre = 2 * PERIOD / (2 * (15 + frac_word / FRAC_ONE))
    return ckpre / corner.dtc.step_s
