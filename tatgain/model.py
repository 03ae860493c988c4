# ============================================================================
# model.py   AGC loop model from block simulations
# ============================================================================

import math
from dataclasses import dataclass

import numpy
from scipy import optimize

from tatgain.measure import MeasureError

Z0 = 50.0
LN10_20 = math.log(10) / 20
# share of a path's largest DC gain from which it counts as acting; the shunt's gain falls
# to a fifth of its onset's once M21 takes its gate, and its poles there are the step's
ACTING = 0.1


def available_amplitude(power_dbm):
    """Open-circuit peak voltage of a Z0 source of this available power."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))


def output_amplitude(power_dbm, gain_db):
    """Peak voltage across the Z0 load for a transducer gain."""
    return math.sqrt(2 * Z0 * 1e-3 * 10 ** ((power_dbm + gain_db) / 10))


def _rising(values, name):
    values = numpy.asarray(values, dtype=float)
    if values.size < 3 or not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"{name} needs at least three finite points")
    if numpy.any(numpy.diff(values) <= 0):
        raise MeasureError(f"{name} must rise")
    return values


# ----------------------------------------------------------------------------
# Weak nonlinearity of one transistor
# ----------------------------------------------------------------------------

def taylor(vgs, current, bias_current, span=0.04):
    """g1, g2, g3 (A/V, A/V2, A/V3) of i = g1 v + g2 v^2 + g3 v^3 about the gate voltage of a drain current.

    A polynomial of degree five is fitted over +-span about that point of a DC sweep.
    """
    vgs = _rising(vgs, "the gate sweep")
    current = numpy.asarray(current, dtype=float)
    if current.shape != vgs.shape:
        raise MeasureError("gate voltage and current differ in length")
    if not numpy.all(numpy.isfinite(current)):
        raise MeasureError("the drain current holds a value that is not finite")
    if numpy.any(numpy.diff(current) <= 0):
        raise MeasureError("the drain current must rise with the gate voltage")
    if not current[0] < bias_current < current[-1]:
        raise MeasureError(f"the sweep does not reach {bias_current * 1e3:.3f} mA")
    centre = float(numpy.interp(bias_current, current, vgs))
    window = numpy.abs(vgs - centre) <= span
    if window.sum() < 12:
        raise MeasureError("the fit window holds fewer than 12 points")
    coefficients = numpy.polynomial.polynomial.polyfit(vgs[window] - centre, current[window], 5)
    return centre, coefficients[1], coefficients[2], coefficients[3]


def im3_coefficient(g1, g2, g3, feedback):
    """Third-order coefficient seen at 2f1 - f2, with the second order fed back through the circuit.

    feedback holds the closed-loop impedance Z (V/A) from a drain current to the device's own
    gate-source voltage, v = -Z i, at the tone spacing and at twice the carrier.
    """
    z_spacing, z_double = feedback
    return g3 - (2.0 / 3.0) * g2 ** 2 * (2 * z_spacing + z_double)


def iip3_amplitude(g1, coefficient, z_carrier):
    """Gate-source amplitude of the third-order intercept of one stage.

    The intermodulation current is fed back like any drain current at the carrier, so it
    leaves the stage scaled by 1 - g1 Z against the tones' own current.
    """
    if coefficient == 0:
        return math.inf
    return math.sqrt(4.0 / 3.0 * abs(g1) / (abs(coefficient) * abs(1 - g1 * z_carrier)))


def cascade_iip3_dbm(amplitudes):
    """Input IIP3 of stages given as source amplitudes at each stage's intercept, added as powers."""
    amplitudes = [float(amplitude) for amplitude in amplitudes]
    if not amplitudes or any(not amplitude > 0 for amplitude in amplitudes):
        raise MeasureError("every stage needs a positive intercept amplitude")
    inverse = sum(1 / amplitude ** 2 for amplitude in amplitudes)
    if inverse == 0:
        raise MeasureError("every stage is linear, so there is no intercept")
    source = math.sqrt(1 / inverse)
    return 10 * math.log10(source ** 2 / (8 * Z0) / 1e-3)


def limited(amplitude, saturation, smoothness):
    """Rapp's limiter: linear at small amplitude, approaching saturation with a knee of the given smoothness."""
    return amplitude / (1 + (amplitude / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def limiter_fit(linear, measured):
    """Saturation amplitude and smoothness of Rapp's limiter through measured output peaks."""
    linear = _rising(linear, "the linear output peaks")
    measured = numpy.asarray(measured, dtype=float)
    if measured.shape != linear.shape or not numpy.all(measured > 0):
        raise MeasureError("the measured output peaks are garbled")
    if numpy.any(measured > linear * 1.05):
        raise MeasureError("the output expands, which a limiter cannot follow")

    def error(logs):
        return numpy.log(limited(linear, math.exp(logs[0]), math.exp(logs[1])) / measured)

    fitted = optimize.least_squares(error, [math.log(measured.max()), 0.0],
                                    bounds=([math.log(measured.max() / 10), math.log(0.3)],
                                            [math.log(linear.max() * 100), math.log(10)]))
    if not fitted.success or numpy.abs(fitted.fun).max() > 0.1:
        raise MeasureError("the output peaks depart more than 0.9 dB from a limiter")
    return math.exp(fitted.x[0]), math.exp(fitted.x[1])


def compression_db(g1, coefficient, z_carrier, amplitude):
    """Change of a stage's fundamental gain at a gate-source amplitude, from its third order."""
    factor = 1 + 0.75 * coefficient / g1 * amplitude ** 2 * (1 - g1 * z_carrier)
    if abs(factor) <= 0.05:
        raise MeasureError("the stage is driven beyond its weak-nonlinearity range")
    return 20 * math.log10(abs(factor))


# ----------------------------------------------------------------------------
# Loop dynamics
# ----------------------------------------------------------------------------

def two_time_constants(time, response):
    """Fit of a step response by a share a of time constant tau1 and 1 - a of tau2.

    Returns the final value, a, tau1 and tau2 with tau1 <= tau2.
    """
    time = _rising(time, "time")
    response = numpy.asarray(response, dtype=float)
    if response.shape != time.shape or not numpy.all(numpy.isfinite(response)):
        raise MeasureError("the step response is garbled")
    final_guess = response[-max(3, response.size // 20):].mean()
    if final_guess == 0:
        raise MeasureError("the step response has no final value")

    def shape(parameters):
        final, share, log_fast, log_slow = parameters
        return final * (1 - share * numpy.exp(-time / math.exp(log_fast))
                        - (1 - share) * numpy.exp(-time / math.exp(log_slow)))

    span = time[-1]
    start = [final_guess, 0.7, math.log(span / 40), math.log(span / 4)]
    fitted = optimize.least_squares(lambda p: shape(p) - response, start,
                                    bounds=([-numpy.inf, 0, math.log(span / 1e4), math.log(span / 1e4)],
                                            [numpy.inf, 1, math.log(span * 3), math.log(span * 3)]))
    if not fitted.success:
        raise MeasureError("the step response fit did not converge")
    final, share, log_fast, log_slow = fitted.x
    fast, slow = math.exp(log_fast), math.exp(log_slow)
    if fast > slow:
        fast, slow, share = slow, fast, 1 - share
    residual = numpy.sqrt(numpy.mean(fitted.fun ** 2)) / abs(final)
    if residual > 0.05:
        raise MeasureError(f"the step response departs {residual:.1%} from two time constants")
    if slow > span / 3:
        raise MeasureError("the step response has not settled within the run")
    return final, share, fast, slow


def real_poles(frequency, response, count, worst=0.3):
    """A DC gain and count real poles fitted to a low-pass frequency response (Hz).

    The DC gain is fitted with the poles, because the sweep may start where the first pole
    already bends the response. A fit whose rms error in log magnitude and phase passes worst fails.
    """
    frequency = _rising(frequency, "frequency")
    response = numpy.asarray(response, dtype=complex)
    if response.shape != frequency.shape or count < 1:
        raise MeasureError("frequency and response differ in length")
    # a real transfer has a real DC gain, of the first point's size and sign
    first = abs(response[0]) * (1.0 if response[0].real >= 0 else -1.0)
    if first == 0:
        raise MeasureError("the response has no DC gain")
    normal = response / first
    # Real poles only fall, so the fit stops at the first fall under 3% or rise of 10% over
    # the lowest point so far, past which feedthrough or a divided-out pole takes over.
    size = numpy.abs(normal)
    ends = numpy.nonzero((size < 0.03) | (size > 1.1 * numpy.minimum.accumulate(size)))[0]
    keep = numpy.arange(normal.size) < (ends[0] if ends.size else normal.size)
    if keep.sum() < 2 * count + 2:
        raise MeasureError("too few points above 3% to fit the poles")
    s = 2j * math.pi * frequency[keep]
    magnitude = numpy.log(numpy.abs(normal[keep]))
    phase = numpy.unwrap(numpy.angle(normal[keep]))

    def error(values):
        model = numpy.full_like(s, math.exp(values[0]))
        for log_pole in values[1:]:
            model = model / (1 + s / (2 * math.pi * math.exp(log_pole)))
        return numpy.concatenate([numpy.log(numpy.abs(model)) - magnitude,
                                  numpy.unwrap(numpy.angle(model)) - phase])

    corner = frequency[keep][-1]
    start = numpy.concatenate([[0.0], numpy.log(corner * numpy.logspace(-1.5, 0.5, count))])
    fitted = optimize.least_squares(error, start)
    residual = float(numpy.sqrt(numpy.mean(fitted.fun ** 2)))
    if residual > worst:
        raise MeasureError(f"the response departs from {count} real poles by {residual:.2f} rms")
    poles = numpy.sort(numpy.exp(fitted.x[1:]))
    return first * math.exp(fitted.x[0]), poles, residual


def high_pass(frequency, response, worst=0.1):
    """Gain and corner (Hz) of a first-order high-pass, k s / (s + wc), fitted to a response.

    A fit whose rms error in log magnitude and phase passes worst fails.
    """
    frequency = _rising(frequency, "frequency")
    response = numpy.asarray(response, dtype=complex)
    if response.shape != frequency.shape or not numpy.all(numpy.isfinite(response)) \
            or numpy.any(response == 0):
        raise MeasureError("frequency and response differ in length or hold a zero")
    # a high-pass is real at the top of the sweep, with its gain's sign
    sign = 1.0 if response[-1].real >= 0 else -1.0
    s = 2j * math.pi * frequency
    magnitude = numpy.log(numpy.abs(response))
    phase = numpy.unwrap(numpy.angle(sign * response))

    def error(values):
        corner = 2 * math.pi * math.exp(values[1])
        model = math.exp(values[0]) * s / (s + corner)
        return numpy.concatenate([numpy.log(numpy.abs(model)) - magnitude,
                                  numpy.unwrap(numpy.angle(model)) - phase])

    start = [magnitude[-1], math.log(frequency[numpy.argmin(numpy.abs(numpy.abs(response)
                                                                        - 0.7 * abs(response[-1])))])]
    fitted = optimize.least_squares(error, start)
    residual = float(numpy.sqrt(numpy.mean(fitted.fun ** 2)))
    if residual > worst:
        raise MeasureError(f"the response departs from a first-order high-pass by {residual:.2f} rms")
    return sign * math.exp(fitted.x[0]), math.exp(fitted.x[1]), residual


def response(poles, frequency):
    """Normalised response of real poles (Hz) at frequencies (Hz)."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    result = numpy.ones_like(s)
    for pole in poles:
        result = result / (1 + s / (2 * math.pi * pole))
    return result


def loop_margin(frequency, ratio):
    """Least phase margin over the unity crossings of a return ratio T, from its phase unwrapped from DC.

    The closed loop is 1 / (1 + T), and T must be real and positive at the first frequency. A
    loop whose |T| stays under 1 has no crossing and a margin of 180 degrees.
    """
    frequency = _rising(frequency, "frequency")
    ratio = numpy.asarray(ratio, dtype=complex)
    if ratio.shape != frequency.shape or not numpy.all(numpy.isfinite(ratio)):
        raise MeasureError("frequency and return ratio differ in length")
    magnitude = numpy.abs(ratio)
    if magnitude.max() < 1:
        return 180.0, float(magnitude.max())
    if ratio[0].real <= 0 or abs(ratio[0].imag) > 0.1 * abs(ratio[0]):
        raise MeasureError("the return ratio is not positive at the lowest frequency")
    if magnitude[-1] >= 1:
        raise MeasureError("the return ratio has not fallen under 1 by the highest frequency")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))
    above = magnitude >= 1
    margins = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
        share = -low / (high - low)
        margins.append(180 + phase[index] * (1 - share) + phase[index + 1] * share)
    return (min(margins) if margins else 180.0), float(magnitude.max())


def stage2_row(held_v, held_db, bias_v, gain_db, slope, apart=1e-4):
    """Gain against M3's gate at one control, through the held points and the settled one.

    Above the settled gate the row rises with the slope measured there, and under the lowest
    held gate with that of its lowest piece. A row with no held point apart from the settled
    one takes the measured slope on both sides.
    """
    gates = numpy.append(numpy.asarray(held_v, dtype=float), bias_v)
    gains = numpy.append(numpy.asarray(held_db, dtype=float), gain_db)
    if not numpy.all(numpy.isfinite(gates)) or not numpy.all(numpy.isfinite(gains)) or not math.isfinite(slope):
        raise MeasureError("stage 2's held gates or gains are not finite")
    if numpy.any(gates[:-1] > bias_v + apart):
        raise MeasureError("a held gate lies above the settled one")
    order = numpy.argsort(gates, kind="stable")
    gates, gains = gates[order], gains[order]
    keep = numpy.append(numpy.diff(gates) > apart, True)
    gates, gains = gates[keep], gains[keep]
    low_slope = (gains[1] - gains[0]) / (gates[1] - gates[0]) if gates.size > 1 else slope

    def row(gate):
        if gate < gates[0]:
            return float(gains[0] + low_slope * (gate - gates[0]))
        if gate > gates[-1]:
            return float(gains[-1] + slope * (gate - gates[-1]))
        return float(numpy.interp(gate, gates, gains))
    return row


class Lag:
    """Real poles in cascade, each stepped exactly over a fixed time step."""

    def __init__(self, poles, step, value):
        self.step = step
        self.move(poles)
        self.states = [value] * len(poles)

    def move(self, poles):
        self.decay = [math.exp(-2 * math.pi * pole * self.step) for pole in poles]

    def __call__(self, value):
        for index, decay in enumerate(self.decay):
            self.states[index] = value + (self.states[index] - value) * decay
            value = self.states[index]
        return value


class Node:
    """An output node that a driver charges towards its static value through a load that bends.

    C dv/dt = i(target) - i(v), where the load's current over the node's capacitance,
    i(v) / C, is the integral over v of 2 pi p(v), p being the pole measured with the node
    resting at v. A small step moves with the pole at the node's own voltage, as a Lag of
    that pole would; a large one is driven by the load's whole current at the target. The
    poles are held at their end values outside the measured voltages.
    """

    def __init__(self, voltages, poles, step, value):
        self.voltages = _rising(voltages, "the node's voltages")
        self.rates = 2 * math.pi * numpy.asarray(poles, dtype=float)
        if self.rates.shape != self.voltages.shape or not numpy.all(self.rates > 0):
            raise MeasureError("the node needs one positive pole at each voltage")
        self.charges = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(self.voltages)
                                                               * (self.rates[1:] + self.rates[:-1]) / 2)])
        self.step = step
        self.value = value

    def charge(self, voltage):
        """i(v) / C from the first measured voltage (V/s)."""
        low, high = self.voltages[0], self.voltages[-1]
        if voltage < low:
            return self.rates[0] * (voltage - low)
        if voltage > high:
            return self.charges[-1] + self.rates[-1] * (voltage - high)
        return float(numpy.interp(voltage, self.voltages, self.charges))

    def __call__(self, target):
        apart = target - self.value
        if abs(apart) > 1e-12:
            # the rate of the chord between the node and its target, stepped exactly
            rate = (self.charge(target) - self.charge(self.value)) / apart
            self.value = target - apart * math.exp(-rate * self.step)
        return self.value


# ----------------------------------------------------------------------------
# Channel model
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    """Everything the model takes from the block simulations at one corner."""
    control_mv: numpy.ndarray          # vctl - vref of the held sweep
    gain_db: numpy.ndarray             # small-signal transducer gain
    nf_db: numpy.ndarray
    iq_ma: numpy.ndarray               # first-stage current
    vg_shunt: numpy.ndarray
    gate_gain: numpy.ndarray           # |vgs of M1| per source volt at the carrier
    stage2_gain: numpy.ndarray         # |vgs of M3| per source volt at the carrier
    feedback_m1: numpy.ndarray         # Z at spacing, carrier, twice the carrier, for each control
    feedback_m3: numpy.ndarray
    bias_iq_ma: numpy.ndarray          # first-stage current forced at rest
    bias_gain_db: numpy.ndarray        # gain at that current
    m1_iq_ma: numpy.ndarray            # currents of the M1 fits
    m1_taylor: numpy.ndarray           # g1, g2, g3 at each of those currents
    m3_taylor: tuple
    saturation: float                  # Rapp limiter of the output, from tones at rest
    smoothness: float
    detector_amplitude: numpy.ndarray  # peak at the detector input
    detector_mv: numpy.ndarray         # settled vctl - vref
    detector_share: numpy.ndarray      # step response: share of the fast time constant
    detector_fast_s: numpy.ndarray
    detector_slow_s: numpy.ndarray
    release_amplitude: numpy.ndarray   # peaks from which a fall to far below was fitted
    release_share: numpy.ndarray       # the same for that fall
    release_fast_s: numpy.ndarray
    release_slow_s: numpy.ndarray
    attack_from_mv: float              # settled output at the level from which the attacks rise
    attack_amplitude: numpy.ndarray    # peaks to which a rise from that level was fitted
    attack_share: numpy.ndarray        # the same for that rise
    attack_fast_s: numpy.ndarray
    attack_slow_s: numpy.ndarray
    loop_frequency: numpy.ndarray      # chains from the hold node, at each control
    chain_filter: numpy.ndarray        # vctl per hold volt
    chain_shunt: numpy.ndarray         # vg_shunt per hold volt
    chain_bias: numpy.ndarray          # first-stage current (A) per hold volt
    chain_stage2: numpy.ndarray        # M3's gate per hold volt
    chain_d1: numpy.ndarray            # d1 per hold volt
    bias_d1_v: numpy.ndarray           # first stage's drain at each forced current
    coupling_frequency: numpy.ndarray  # stage 2's gate per volt of d1, through its input coupling
    coupling: numpy.ndarray
    stage2_db_per_v: numpy.ndarray     # gain per volt of stage 2's gate bias, at each control
    stage2_bias_v: numpy.ndarray       # M3's gate at each control
    stage2_held_v: numpy.ndarray       # M3's gate held back towards its rest, M7 as at each control
    stage2_held_db: numpy.ndarray      # gain at those gates
    stage2_stilled_db: numpy.ndarray   # gain with M5 to M7 off, at each control


class Channel:
    """Gain, noise, intercept and the AGC loop against input power."""

    def __init__(self, parameters):
        p = self.p = parameters
        self.control = _rising(p.control_mv, "the control sweep")
        self.amplitude = _rising(p.detector_amplitude, "the detector sweep")
        self._released = _rising(p.release_amplitude, "the detector's release sweep")
        self._attacked = _rising(p.attack_amplitude, "the detector's attack sweep")
        if not math.isfinite(p.attack_from_mv):
            raise MeasureError("the level from which the detector's attacks rise is not finite")
        if numpy.any(numpy.diff(p.detector_mv) < 0):
            raise MeasureError("the detector output must not fall as its input rises")
        bias_iq = _rising(p.bias_iq_ma, "the forced bias sweep")
        self._bias_gain = lambda iq: numpy.interp(iq, bias_iq, p.bias_gain_db)
        self._d1 = lambda iq: float(numpy.interp(iq, bias_iq, p.bias_d1_v))
        # A change of the first stage's current moves d1, and stage 2's gate follows it through
        # Cc2 until its bias resistor brings it back, so the gain dips for that time.
        self.coupling_gain, self.coupling_corner, _ = high_pass(p.coupling_frequency, p.coupling)
        # Stage 2's added current reaches M7 through M28 and the diode M5 as the first stage's
        # reaches M1 through M25 and M26, so M7 moves with the first stage's bias, while M3's
        # gate follows M4's node through R1 and Cc2. The held rows give the gain while M3's
        # gate lags behind M7; d1's share of that gate is the coupling path's.
        count = self.control.size
        for name in ("stage2_bias_v", "stage2_stilled_db"):
            values = numpy.asarray(getattr(p, name), dtype=float)
            if values.shape != (count,) or not numpy.all(numpy.isfinite(values)):
                raise MeasureError(f"{name} does not hold one finite value a control")
        for name in ("stage2_held_v", "stage2_held_db"):
            values = numpy.asarray(getattr(p, name), dtype=float)
            if values.ndim != 2 or values.shape[0] != count or not numpy.all(numpy.isfinite(values)):
                raise MeasureError(f"{name} does not hold one finite row a control")
        if numpy.shape(p.stage2_held_v) != numpy.shape(p.stage2_held_db):
            raise MeasureError("stage 2's held gates and gains differ in shape")
        for name in ("chain_stage2", "chain_d1"):
            chains = numpy.asarray(getattr(p, name))
            if chains.shape != (count, p.loop_frequency.size) or not numpy.all(numpy.isfinite(chains)):
                raise MeasureError(f"{name} does not hold one finite chain a control")
        s = 2j * math.pi * numpy.asarray(p.loop_frequency)
        self.chain_stage2 = numpy.asarray(p.chain_stage2) \
            - self.coupling_gain * s / (s + 2 * math.pi * self.coupling_corner) * numpy.asarray(p.chain_d1)
        self._stage2_rows = [stage2_row(p.stage2_held_v[index], p.stage2_held_db[index], p.stage2_bias_v[index],
                                        p.gain_db[index], p.stage2_db_per_v[index]) for index in range(count)]
        # the shunt's share of the gain, as a function of its gate
        self._stage2_share = numpy.asarray(p.gain_db) - p.stage2_stilled_db
        shunt_db = p.gain_db - (self._bias_gain(p.iq_ma) - self._bias_gain(p.iq_ma[0])) - self._stage2_share
        gate = numpy.maximum.accumulate(p.vg_shunt) + 1e-9 * numpy.arange(p.vg_shunt.size)
        self._gate = gate
        self._shunt_db = shunt_db
        self._stage2_gate = numpy.maximum.accumulate(p.stage2_bias_v) + 1e-9 * numpy.arange(count)
        self._chains = {"shunt": p.chain_shunt, "bias": p.chain_bias, "stage2": self.chain_stage2}
        self._acting = {}
        for name, chains in self._chains.items():
            strength = numpy.abs(numpy.asarray(chains)[:, 0])
            if not strength.max() > 0:
                raise MeasureError(f"the {name} path never acts")
            where = numpy.nonzero(strength >= ACTING * strength.max())[0]
            if where.size < 2:
                raise MeasureError(f"the {name} path acts at fewer than two controls")
            self._acting[name] = where

    # static maps
    def _at(self, values, control_mv):
        return numpy.interp(control_mv, self.control, values)

    def small_gain_db(self, control_mv):
        return float(self._at(self.p.gain_db, control_mv))

    def iq_ma(self, control_mv):
        return float(self._at(self.p.iq_ma, control_mv))

    def detector_mv(self, amplitude):
        if amplitude > self.amplitude[-1] * 1.001:
            raise MeasureError(f"the detector was not swept up to {amplitude:.3f} V")
        return float(numpy.interp(amplitude, self.amplitude, self.p.detector_mv))

    def m1_taylor(self, iq_ma):
        """g1, g2, g3 of M1 at a current, quadratic through the three fitted currents."""
        currents = self.p.m1_iq_ma
        result = []
        for column in range(3):
            fit = numpy.polynomial.polynomial.polyfit(currents, self.p.m1_taylor[:, column], 2)
            result.append(numpy.polynomial.polynomial.polyval(numpy.clip(iq_ma, currents[0], currents[-1]), fit))
        return result

    def _stages(self, control_mv):
        """For each stage: g1, im3 coefficient, Z at the carrier and vgs per source volt."""
        feedback_1 = [complex(numpy.interp(control_mv, self.control, self.p.feedback_m1[:, k].real)
                              + 1j * numpy.interp(control_mv, self.control, self.p.feedback_m1[:, k].imag))
                      for k in range(3)]
        feedback_3 = [complex(numpy.interp(control_mv, self.control, self.p.feedback_m3[:, k].real)
                              + 1j * numpy.interp(control_mv, self.control, self.p.feedback_m3[:, k].imag))
                      for k in range(3)]
        g1, g2, g3 = self.m1_taylor(self.iq_ma(control_mv))
        m1 = (g1, im3_coefficient(g1, g2, g3, (feedback_1[0], feedback_1[2])), feedback_1[1],
              float(self._at(self.p.gate_gain, control_mv)))
        h1, h2, h3 = self.p.m3_taylor
        m3 = (h1, im3_coefficient(h1, h2, h3, (feedback_3[0], feedback_3[2])), feedback_3[1],
              float(self._at(self.p.stage2_gain, control_mv)))
        return m1, m3

    def iip3_dbm(self, control_mv):
        amplitudes = [iip3_amplitude(g1, coefficient, z) / gain
                      for g1, coefficient, z, gain in self._stages(control_mv)]
        return cascade_iip3_dbm(amplitudes)

    def gain_db(self, power_dbm, control_mv):
        """Transducer gain at a tone: the input stage's compression at its own swing, then the output's limit.

        The limit was fitted to tones at rest, where stage 2 sets it, so stage 2's own third
        order is not counted again.
        """
        return self.large_gain_db(power_dbm, self.small_gain_db(control_mv), control_mv)

    def large_gain_db(self, power_dbm, small_db, control_mv):
        source = available_amplitude(power_dbm)
        g1, coefficient, z, per_volt = self._stages(control_mv)[0]
        gain = small_db + compression_db(g1, coefficient, z, source * per_volt)
        linear = output_amplitude(power_dbm, gain)
        return gain + 20 * math.log10(limited(linear, self.p.saturation, self.p.smoothness) / linear)

    def settled_mv(self, power_dbm):
        """The control at which the detector holds what the output gives it."""
        def mismatch(control_mv):
            return self.detector_mv(output_amplitude(power_dbm, self.gain_db(power_dbm, control_mv))) - control_mv
        low, high = float(self.control[0]), float(self.control[-1])
        if mismatch(low) <= 0:
            return low
        if mismatch(high) > 0:
            raise MeasureError(f"the control sweep ends before the loop settles at {power_dbm:g} dBm")
        return optimize.brentq(mismatch, low, high, xtol=1e-4)

    def agc_start_dbm(self, low_dbm=-60.0, high_dbm=-10.0):
        """Input power at which the loop has taken 1 dB off the gain at the low end."""
        reference = self.gain_db(low_dbm, self.settled_mv(low_dbm))

        def reduction(power):
            return reference - self.gain_db(power, self.settled_mv(power)) - 1.0
        if reduction(low_dbm) >= 0 or reduction(high_dbm) <= 0:
            raise MeasureError("the gain does not fall by 1 dB between the ends of the input range")
        return optimize.brentq(reduction, low_dbm, high_dbm, xtol=0.01)

    def noise_figure_db(self, control_mv):
        return float(self._at(self.p.nf_db, control_mv))

    def stage2_db(self, control_mv, gate_v):
        """Small-signal gain with M3's gate at a voltage and the rest of the channel as at a control."""
        upper = int(numpy.clip(numpy.searchsorted(self.control, control_mv), 1, self.control.size - 1))
        low, high = self.control[upper - 1], self.control[upper]
        share = min(max((control_mv - low) / (high - low), 0.0), 1.0)
        return (1 - share) * self._stage2_rows[upper - 1](gate_v) + share * self._stage2_rows[upper](gate_v)

    # loop
    def fit_paths(self, count=3):
        """Poles of the driver to the shunt gate, the first stage's bias and M3's gate at every control where each acts.

        A path acts where its DC gain from the hold node is at least the given share of its
        largest. The poles move with the driver's current, which is what slows the start of a step.
        """
        self.paths = {}
        filters = self.p.chain_filter
        for name, chains in self._chains.items():
            where = self._acting[name]
            poles = numpy.array([real_poles(self.p.loop_frequency, chains[index] / filters[index], count)[1]
                                 for index in where])
            self.paths[name] = (self.control[where], poles)
        return self.paths

    def path_poles(self, name, control_mv):
        controls, poles = self.paths[name]
        return [float(numpy.interp(control_mv, controls, column)) for column in poles.T]

    def fit_dynamics(self, control_mv, counts=(1, 3, 3, 3)):
        """Real poles of the filter and of each path from it, at one control."""
        index = int(numpy.argmin(numpy.abs(self.control - control_mv)))
        frequency = self.p.loop_frequency
        filter_chain = self.p.chain_filter[index]
        self.poles, self.fit_error = {}, {}
        for count, name, chain in zip(counts, ("filter", "shunt", "bias", "stage2"),
                                      (filter_chain, *(self._chains[name][index] / filter_chain
                                                       for name in ("shunt", "bias", "stage2")))):
            _, poles, error = real_poles(frequency, chain, count)
            self.poles[name], self.fit_error[name] = poles, error
        return self.poles

    def _detector_dynamics(self, amplitude, falling=False, attack=False):
        """Share, fast and slow time constants of a small step, a fall from a level or a rise from far below."""
        p = self.p
        if falling:
            if amplitude > self._released[-1] * 1.001:
                raise MeasureError(f"the detector's release was not fitted from {amplitude:.3f} V")
            amplitudes, columns = self._released, (p.release_share, p.release_fast_s, p.release_slow_s)
        elif attack:
            if amplitude > self._attacked[-1] * 1.001:
                raise MeasureError(f"the detector's attack was not fitted up to {amplitude:.3f} V")
            amplitudes, columns = self._attacked, (p.attack_share, p.attack_fast_s, p.attack_slow_s)
        else:
            amplitudes, columns = self.amplitude, (p.detector_share, p.detector_fast_s, p.detector_slow_s)
        return tuple(float(numpy.interp(amplitude, amplitudes, column)) for column in columns)

    def return_ratio(self, power_dbm, control_mv=None):
        """Frequency and return ratio T of the loop broken at the detector output; closed loop 1 / (1 + T)."""
        if control_mv is None:
            control_mv = self.settled_mv(power_dbm)
        step = 0.25
        gain = self.gain_db(power_dbm, control_mv)
        amplitude = output_amplitude(power_dbm, gain)
        # detector gain in mV of control per dB of channel gain
        detector_slope = (self.detector_mv(amplitude * (1 + 1e-3)) - self.detector_mv(amplitude * (1 - 1e-3))) \
            / (2e-3 * amplitude) * amplitude * LN10_20
        gain_slope = (self.gain_db(power_dbm, control_mv + step) - self.gain_db(power_dbm, control_mv - step)) \
            / (2 * step)
        iq = self.iq_ma(control_mv)
        bias_slope = (self._bias_gain(iq + 0.05) - self._bias_gain(iq - 0.05)) / 0.1 \
            * (self.iq_ma(control_mv + step) - self.iq_ma(control_mv - step)) / (2 * step)
        share_slope = (self._at(self._stage2_share, control_mv + step)
                       - self._at(self._stage2_share, control_mv - step)) / (2 * step)
        stage2_slope = float(self._at(self.p.stage2_db_per_v, control_mv)) \
            * (self._at(self.p.stage2_bias_v, control_mv + step) - self._at(self.p.stage2_bias_v, control_mv - step)) \
            / (2 * step)
        shunt_slope = gain_slope - bias_slope - share_slope
        # M7's and M4's share, with the first stage's bias
        drive_slope = share_slope - stage2_slope

        # each path's chain from the nearest control where that path acts, because a chain
        # normalised by a DC gain near zero is mostly feedthrough
        def shape(chains, where):
            index = where[int(numpy.argmin(numpy.abs(self.control[where] - control_mv)))]
            return chains[index] / chains[index][0]

        shunt_chain = shape(self.p.chain_shunt, self._acting["shunt"])
        bias_chain = shape(self.p.chain_bias, self._acting["bias"])
        stage2_chain = shape(self.chain_stage2, self._acting["stage2"])
        share, fast, slow = self._detector_dynamics(amplitude)
        s = 2j * math.pi * self.p.loop_frequency
        detector = share / (1 + s * fast) + (1 - share) / (1 + s * slow)
        # stage 2's share of the bias path, through d1 and its input coupling
        coupling_slope = float(self._at(self.p.stage2_db_per_v, control_mv)) * self.coupling_gain \
            * (self._d1(iq + 0.05) - self._d1(iq - 0.05)) / 0.1 \
            * (self.iq_ma(control_mv + step) - self.iq_ma(control_mv - step)) / (2 * step)
        coupling = coupling_slope * s / (s + 2 * math.pi * self.coupling_corner)
        ratio = -detector_slope * detector * (shunt_slope * shunt_chain + stage2_slope * stage2_chain
                                              + (bias_slope + drive_slope + coupling) * bias_chain)
        return self.p.loop_frequency, ratio

    def step_response(self, weak_dbm, strong_dbm, duration, time_step=0.5e-9):
        """Gain after the input steps from weak to strong, from the weak state settled."""
        start = self.settled_mv(weak_dbm)
        amplitude = output_amplitude(weak_dbm, self.gain_db(weak_dbm, start))
        detector = [self.detector_mv(amplitude)] * 2
        held, falling, released = detector[0], False, amplitude
        risen_from = held
        filter_lag = Lag(self.poles["filter"], time_step, start)
        iq_start = self.iq_ma(start)
        iq_rising = numpy.maximum.accumulate(self.p.iq_ma) + 1e-9 * numpy.arange(self.p.iq_ma.size)
        # Each path's slowest pole is its output node, which the driver charges through a load
        # that bends (R5 and then M21 at the shunt's gate); its faster poles lag the target.
        axes = {"shunt": self._gate, "bias": iq_rising, "stage2": self._stage2_gate}
        starts = {"shunt": float(numpy.interp(start, self.control, self._gate)), "bias": iq_start,
                  "stage2": float(self._at(self.p.stage2_bias_v, start))}
        lags, nodes = {}, {}
        for name, axis in axes.items():
            controls, poles = self.paths[name]
            nodes[name] = Node(numpy.interp(controls, self.control, axis), poles[:, 0], time_step, starts[name])
            lags[name] = Lag(self.path_poles(name, start)[1:], time_step, starts[name])
        shunt_lag, bias_lag, stage2_lag = lags["shunt"], lags["bias"], lags["stage2"]
        stage2 = starts["stage2"]
        times = numpy.arange(int(round(duration / time_step))) * time_step
        gains = numpy.empty_like(times)
        self.trace = numpy.empty((times.size, 4))
        control = start
        gate, iq = starts["shunt"], iq_start
        coupling_decay = math.exp(-2 * math.pi * self.coupling_corner * time_step)
        drain, shift = self._d1(iq_start), 0.0
        shunt_control = float(numpy.interp(gate, self._gate, self.control))
        bias_control = float(numpy.interp(iq, iq_rising, self.control))
        for index in range(times.size):
            # each path's poles at the control that its present output stands for
            shunt_lag.move(self.path_poles("shunt", shunt_control)[1:])
            bias_lag.move(self.path_poles("bias", bias_control)[1:])
            stage2_lag.move(self.path_poles("stage2",
                                            float(numpy.interp(stage2, self._stage2_gate, self.control)))[1:])
            gate = nodes["shunt"](shunt_lag(float(numpy.interp(control, self.control, self._gate))))
            iq = nodes["bias"](bias_lag(self.iq_ma(control)))
            stage2 = nodes["stage2"](stage2_lag(float(self._at(self.p.stage2_bias_v, control))))
            moved = self._d1(iq)
            shift = coupling_decay * (shift + self.coupling_gain * (moved - drain))
            drain = moved
            shunt_control = float(numpy.interp(gate, self._gate, self.control))
            bias_control = float(numpy.interp(iq, iq_rising, self.control))
            shunt_db = float(numpy.interp(gate, self._gate, self._shunt_db))
            # stage 2 as M7 stands with the first stage's bias, M3's gate where R1 has brought it
            small = shunt_db + self._bias_gain(iq) - self._bias_gain(self.p.iq_ma[0]) \
                + self.stage2_db(bias_control, stage2 + shift) - float(self._at(self.p.stage2_stilled_db, bias_control))
            gain = self.large_gain_db(strong_dbm, small, control)
            gains[index] = gain
            self.trace[index] = (control, gate, iq, stage2)
            amplitude = output_amplitude(strong_dbm, gain)
            target = self.detector_mv(amplitude)
            # The diodes let go of a large fall far more slowly than they follow a small step,
            # so a fall takes the release from the level that the output stands for, and the
            # pump recharges from far below more slowly too, so a rise that starts under the
            # attacks' base level takes the attack. On a turn between rise and fall both
            # states start again from the output.
            if (target < held) != falling:
                falling = target < held
                detector = [held, held]
                released = float(numpy.interp(held, self.p.detector_mv, self.amplitude))
                risen_from = held
            attack = not falling and risen_from <= self.p.attack_from_mv
            share, fast, slow = self._detector_dynamics(released if falling else amplitude, falling, attack)
            detector[0] = target + (detector[0] - target) * math.exp(-time_step / fast)
            detector[1] = target + (detector[1] - target) * math.exp(-time_step / slow)
            held = share * detector[0] + (1 - share) * detector[1]
            control = filter_lag(held)
        return times, gains
