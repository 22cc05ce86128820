"""Host board trace and edge connector: RLGC values and the S21 of their ladder."""

import math
from dataclasses import dataclass

import numpy as np

PORT_IMPEDANCE = 50.0
REFERENCE_FREQUENCY = 8e9

# Trace, set at 8 GHz (resistances per side for the whole trace)
TRACE_SECTIONS = 60
TRACE_SECTION_DELAY = 4.0e-12
TRACE_Z_ODD = 50.0
TRACE_Z_EVEN = 60.0
TRACE_DC_RESISTANCE = 4.0
TRACE_SKIN_RESISTANCE = 61.8
TRACE_LOSS_TANGENT = 0.154

# Connector, lossless
CONNECTOR_SECTIONS = 4
CONNECTOR_SECTION_DELAY = 5.0e-12
CONNECTOR_Z_ODD = 42.5
CONNECTOR_Z_EVEN = 52.0

# Loss branches
SKIN_POLES = (5e7, 5e8, 5e9, 5e10)
SKIN_BAND = (1e8, 40e9)
DIELECTRIC_POLES = (5e8, 5e9, 5e10)
DIELECTRIC_BAND = (5e8, 40e9)
LOSS_GROUP = 2


@dataclass(frozen=True)
class Series:
    """Series arm of one section, the same on both lines."""

    l_self: float
    l_mutual: float
    r_dc: float
    skin: tuple  # (R, L) pairs, each pair in parallel, the pairs in series


@dataclass(frozen=True)
class Shunt:
    """Shunt arm at one node of the ladder."""

    c_ground: float
    c_mutual: float
    branches: tuple  # (R, C) pairs in series, from each line to ref


@dataclass(frozen=True)
class Ladder:
    series: tuple  # one per section, from the near end
    shunts: tuple  # one per node, len(series) + 1


def _fit_band(band):
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), 200)
    return frequency, 1j * 2 * math.pi * frequency[:, None]


def _skin_weights():
    """Branch resistances, up to a scale, whose sum has a real part that follows sqrt(f)."""
    poles = 2 * math.pi * np.asarray(SKIN_POLES)
    frequency, s = _fit_band(SKIN_BAND)
    basis = (s / (s + poles)).real / np.sqrt(frequency)[:, None]
    weights, *_ = np.linalg.lstsq(basis, np.ones(frequency.size), rcond=None)
    return poles, weights


def _dielectric_weights():
    """Debye weights, up to a scale, whose conductance follows f."""
    poles = 2 * math.pi * np.asarray(DIELECTRIC_POLES)
    frequency, s = _fit_band(DIELECTRIC_BAND)
    basis = (s / (1 + s / poles)).real / frequency[:, None]
    weights, *_ = np.linalg.lstsq(basis, np.ones(frequency.size), rcond=None)
    return poles, weights


def _line_section(z_odd, z_even, delay, r_dc, r_skin, tan_delta):
    """One section whose modes have exactly z_odd, z_even and the delay at 8 GHz.

    Returns the series arm, the full shunt capacitances (ground, mutual) and the Debye
    susceptibility that multiplies them.
    """
    omega = 2 * math.pi * REFERENCE_FREQUENCY

    # Skin branches, scaled to r_skin at 8 GHz
    skin = ()
    internal_l = 0.0
    if r_skin > 0:
        poles, weights = _skin_weights()
        unit = np.sum(weights * 1j * omega / (1j * omega + poles))
        resistances = weights * r_skin / unit.real
        skin = tuple((float(r), float(r / p)) for r, p in zip(resistances, poles))
        internal_l = float((unit * r_skin / unit.real).imag) / omega

    l_odd = z_odd * delay - internal_l
    l_even = z_even * delay - internal_l
    series = Series((l_odd + l_even) / 2, (l_even - l_odd) / 2, r_dc, skin)

    # Debye branches, scaled so that G/(wC) = tan_delta at 8 GHz
    chi = 0.0
    ratio = 1.0
    if tan_delta > 0:
        poles, weights = _dielectric_weights()
        debye = np.sum(weights / (1 + 1j * omega / poles))
        chi = tan_delta / (-debye.imag - tan_delta * debye.real)
        ratio = 1 + chi * debye.real
    c_odd = delay / z_odd / ratio
    c_even = delay / z_even / ratio
    return series, (c_even, (c_odd - c_even) / 2), chi


def _with_loss(arm, factor):
    skin = tuple((r * factor, l * factor) for r, l in arm.skin) if factor else ()
    return Series(arm.l_self, arm.l_mutual, arm.r_dc * factor, skin)


def _shunt(c_ground, c_mutual, debye):
    poles, weights = _dielectric_weights()
    branches = ()
    if debye > 0:
        branches = tuple((float(1 / (p * debye * w)), float(debye * w)) for p, w in zip(poles, weights))
    return Shunt(float(c_ground), float(c_mutual), branches)


def ladder():
    """Connector first, then the trace, as a chain of pi sections.

    The trace's loss branches sit in every LOSS_GROUP-th section and carry the loss of
    the whole group. The Debye branches of the mutual capacitance are folded into those
    to ground (twice their value), which keeps the odd mode exact.
    """
    if TRACE_SECTIONS % LOSS_GROUP:
        raise ValueError("TRACE_SECTIONS must be a multiple of LOSS_GROUP")
    connector, connector_c, _ = _line_section(
        CONNECTOR_Z_ODD, CONNECTOR_Z_EVEN, CONNECTOR_SECTION_DELAY, 0.0, 0.0, 0.0
    )
    trace, trace_c, chi = _line_section(
        TRACE_Z_ODD,
        TRACE_Z_EVEN,
        TRACE_SECTION_DELAY,
        TRACE_DC_RESISTANCE / TRACE_SECTIONS,
        TRACE_SKIN_RESISTANCE / TRACE_SECTIONS,
        TRACE_LOSS_TANGENT,
    )

    arms = [connector] * CONNECTOR_SECTIONS
    for k in range(TRACE_SECTIONS):
        factor = LOSS_GROUP if k % LOSS_GROUP == LOSS_GROUP // 2 else 0
        arms.append(_with_loss(trace, factor))

    # Node capacitances (ground, mutual) and Debye weight
    nodes = np.zeros((len(arms) + 1, 3))
    for k in range(len(arms)):
        c_ground, c_mutual = connector_c if k < CONNECTOR_SECTIONS else trace_c
        nodes[k : k + 2, :2] += 0.5 * np.array([c_ground, c_mutual])
    for k in range(0, TRACE_SECTIONS + 1, LOSS_GROUP):
        share = LOSS_GROUP / 2 if k in (0, TRACE_SECTIONS) else LOSS_GROUP
        nodes[CONNECTOR_SECTIONS + k, 2] += share * chi * (trace_c[0] + 2 * trace_c[1])
    return Ladder(tuple(arms), tuple(_shunt(*row) for row in nodes))


def _series_impedance(arm, omega, mode):
    s = 1j * omega
    sign = -1 if mode == "odd" else 1
    z = s * (arm.l_self + sign * arm.l_mutual) + arm.r_dc
    for r, l in arm.skin:
        z = z + r * s * l / (r + s * l)
    return z


def _shunt_admittance(shunt, omega, mode):
    s = 1j * omega
    c = shunt.c_ground + (2 * shunt.c_mutual if mode == "odd" else 0.0)
    y = s * c
    for r, cb in shunt.branches:
        y = y + s * cb / (1 + s * r * cb)
    return y


def _chain(omega, mode, lad):
    """ABCD chain of the ladder's half circuit from the near end."""
    a = np.ones_like(omega, dtype=complex)
    b = np.zeros_like(a)
    c = np.zeros_like(a)
    d = np.ones_like(a)
    for k, node in enumerate(lad.shunts):
        if k > 0:
            z = _series_impedance(lad.series[k - 1], omega, mode)
            b, d = a * z + b, c * z + d
        y = _shunt_admittance(node, omega, mode)
        a, c = a + b * y, c + d * y
    return a, b, c, d


def s21(frequency, mode="odd", lad=None):
    """Transmission of the ladder between 50 ohm terminations on each side.

    The two lines are identical, so the odd mode gives Sdd21 and the even mode Scc21
    exactly, each from its own half circuit.
    """
    if mode not in ("odd", "even"):
        raise ValueError(f"mode must be 'odd' or 'even', not {mode!r}")
    lad = lad or ladder()
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    a, b, c, d = _chain(omega, mode, lad)

    z0 = PORT_IMPEDANCE
    return 2 / (a + b / z0 + c * z0 + d)


def resistance_per_side(frequency):
    """Series resistance of one line of the whole trace, from the ladder's own branches."""
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    lad = ladder()
    return sum(_series_impedance(arm, omega, "odd").real for arm in lad.series)


def conductance_per_side(frequency):
    """Shunt conductance of the whole trace in the odd mode, per side."""
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    lad = ladder()
    return sum(_shunt_admittance(node, omega, "odd").real for node in lad.shunts[CONNECTOR_SECTIONS:])


def insertion_loss_db(frequency, transmission, at):
    """Loss in dB at one frequency, interpolated in dB between grid points."""
    frequency = np.asarray(frequency, dtype=float)
    transmission = np.asarray(transmission)
    if frequency.ndim != 1 or frequency.shape != transmission.shape or frequency.size < 2:
        raise ValueError("frequency and transmission must be 1-D arrays of equal length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(transmission)):
        raise ValueError("frequency or transmission holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency grid must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the grid {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(transmission)
    if np.any(magnitude <= 0):
        raise ValueError("transmission is zero at a grid point")
    return float(-np.interp(at, frequency, 20 * np.log10(magnitude)))


def dc_resistance_per_side(transmission_at_dc):
    """Series resistance of each line from Sdd21 at 0 Hz between 50 ohm terminations."""
    value = complex(transmission_at_dc)
    if not math.isfinite(abs(value)) or abs(value.imag) > 1e-6 or not 0 < value.real <= 1:
        raise ValueError(f"Sdd21 at 0 Hz must be real and in (0, 1], not {value}")
    return 2 * PORT_IMPEDANCE * (1 / value.real - 1)


def group_delay(frequency, transmission, at):
    """Group delay in seconds at one frequency, from the unwrapped phase. The grid must be
    fine enough that the phase moves by less than pi between points."""
    frequency = np.asarray(frequency, dtype=float)
    transmission = np.asarray(transmission)
    if frequency.ndim != 1 or frequency.shape != transmission.shape or frequency.size < 3:
        raise ValueError("frequency and transmission must be 1-D arrays of equal length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(transmission)):
        raise ValueError("frequency or transmission holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency grid must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the grid {frequency[0]:g} to {frequency[-1]:g} Hz")
    phase = np.unwrap(np.angle(transmission))
    delay = -np.gradient(phase, 2 * math.pi * frequency)
    return float(np.interp(at, frequency, delay))


def pulse_peak(time, voltage):
    """Time and value of the highest point of a pulse response."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size == 0:
        raise ValueError("time and voltage must be 1-D arrays of equal length")
    if not np.all(np.isfinite(voltage)):
        raise ValueError("pulse response holds a non-finite value")
    k = int(np.argmax(voltage))
    return float(time[k]), float(voltage[k])


def trapezoid_spectrum(frequency, amplitude, width, edge, start):
    """Spectrum of a pulse with linear edges of `edge` (0 to 100 %), `width` between its
    50 % points, and its rise starting at `start`."""
    f = np.asarray(frequency, dtype=float)
    centre = start + edge / 2 + width / 2
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * math.pi * f * centre)


def pulse_response(frequency, transmission, amplitude, width, edge, start, time_step):
    """Far-end differential voltage for a pulse of differential source EMF, by inverse FFT.

    The grid must start at 0 Hz and be evenly spaced. Its spacing sets the window (1/df),
    which must hold the whole response because the FFT wraps it around. Above the last
    grid point the transmission is taken as zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    transmission = np.asarray(transmission)
    if frequency.ndim != 1 or frequency.shape != transmission.shape or frequency.size < 3:
        raise ValueError("frequency and transmission must be 1-D arrays of equal length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(transmission)):
        raise ValueError("frequency or transmission holds a non-finite value")
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6):
        raise ValueError("pulse_response needs an even frequency grid from 0 Hz")

    points = int(round(1 / (step * time_step)))
    if abs(points * step * time_step - 1) > 1e-6:
        raise ValueError("time_step must divide the window 1/df")
    if points // 2 + 1 < frequency.size:
        raise ValueError("time_step too coarse for the frequency grid")

    # Half the EMF reaches a matched load
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    source = trapezoid_spectrum(frequency, amplitude, width, edge, start)
    spectrum[: frequency.size] = transmission * source / 2
    voltage = np.fft.irfft(spectrum, n=points) / time_step
    return np.arange(points) * time_step, voltage


def pulse_mismatch(time, voltage, reference_time, reference_voltage):
    """Largest difference between two pulse responses over the reference's span, as a
    share of the reference's peak magnitude."""
    arrays = [np.asarray(x, dtype=float) for x in (time, voltage, reference_time, reference_voltage)]
    time, voltage, reference_time, reference_voltage = arrays
    if time.ndim != 1 or time.shape != voltage.shape or reference_time.shape != reference_voltage.shape:
        raise ValueError("time and voltage arrays differ in length")
    if time.size < 2 or reference_time.size < 2:
        raise ValueError("pulse response is empty")
    if not all(np.all(np.isfinite(x)) for x in arrays):
        raise ValueError("pulse response holds a non-finite value")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(reference_time) <= 0):
        raise ValueError("time must rise")
    if time[0] > reference_time[0] or time[-1] < reference_time[-1]:
        raise ValueError("response does not cover the reference span")
    peak = np.max(np.abs(reference_voltage))
    if peak == 0:
        raise ValueError("reference pulse response is zero")
    difference = np.interp(reference_time, time, voltage) - reference_voltage
    return float(np.max(np.abs(difference)) / peak)


# Far end of the lane bench, per side: 50 ohm to a stiff rail and the receiver's pad
FAR_END_RESISTANCE = 50.0
FAR_END_CAPACITANCE = 150e-15


def _loaded_chain(frequency, resistance, capacitance, mode, lad):
    """ABCD chain from the near end and the far-end load admittance, on the half circuit."""
    if mode not in ("odd", "even"):
        raise ValueError(f"mode must be 'odd' or 'even', not {mode!r}")
    if not resistance > 0 or not capacitance >= 0:
        raise ValueError("the far end needs a positive resistance and a capacitance of at least 0")
    lad = lad or ladder()
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    a, b, c, d = _chain(omega, mode, lad)
    return a, b, c, d, 1 / resistance + 1j * omega * capacitance


def far_end_transfer(frequency, resistance=FAR_END_RESISTANCE, capacitance=FAR_END_CAPACITANCE,
                     mode="odd", lad=None):
    """V_far / V_pad of the ladder with the far end loaded, 1 / (A + B / Z_L).

    The pad voltage already carries whatever drives and loads the near end, so the
    transfer holds for any driver. The first shunt sits across the pad and drops out.
    """
    a, b, _, _, load = _loaded_chain(frequency, resistance, capacitance, mode, lad)
    return 1 / (a + b * load)


def input_admittance(frequency, resistance=FAR_END_RESISTANCE, capacitance=FAR_END_CAPACITANCE,
                     mode="odd", lad=None):
    """Admittance of one line into the ladder with the far end loaded, (C Z_L + D) / (A Z_L + B)."""
    a, b, c, d, load = _loaded_chain(frequency, resistance, capacitance, mode, lad)
    return (c + d * load) / (a + b * load)
