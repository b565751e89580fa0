# ============================================================================
# model.py   Write-energy model of the energy-recovery SRAM
# ============================================================================
#
# Equations (1) to (4) of Energy Recovery for the Design of High-Speed,
# Low-Power Static RAMs (Tzartzanis and Athas, sections 2 and 4). Energies are
# in fJ per written column unless a name says otherwise.

import math


class ModelError(ValueError):
    pass


# ============================================================================
# Bootstrapped switch
# ============================================================================

def line_voltage(t, r, c, rise, vph):
    """Equation (1): a line of capacitance c charged through r from a phase that ramps over rise, at rise <= t."""
    if t < rise:
        raise ModelError(f"equation (1) holds from the end of the ramp ({rise:.4g} s), not at {t:.4g} s")
    tau = r * c
    if tau <= 0:
        return vph
    return vph * (1 - tau / rise * (1 - math.exp(-rise / tau)) * math.exp(-(t - rise) / tau))


def resistance_for_swing(fraction, t, c, rise, steps=200):
    """Largest resistance for which equation (1) reaches fraction of Vph at time t (bisection on r)."""
    if not 0 < fraction < 1:
        raise ModelError(f"a swing of {fraction} is not a fraction of the phase")
    if line_voltage(t, 0, c, rise, 1.0) <= fraction:
        raise ModelError("no resistance reaches that swing by that time")
    low, high = 0.0, 1.0
    while line_voltage(t, high, c, rise, 1.0) > fraction:
        high *= 2
        if high > 1e15:
            raise ModelError("no finite resistance bounds the search")
    for _ in range(steps):
        middle = (low + high) / 2
        if line_voltage(t, middle, c, rise, 1.0) > fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _resistance(length, width, mobility_cox, overdrive, form):
    if overdrive <= 0:
        raise ModelError(f"{form}: overdrive {overdrive:.3g} V is not positive, so the equation has no solution")
    if length <= 0 or width <= 0 or mobility_cox <= 0:
        raise ModelError(f"{form}: length, width and mobility-oxide product must be positive")
    # C_g = L W Cox, so R = L^2 / (mu C_g Vov) = L / (mu Cox W Vov)
    return length / (mobility_cox * width * overdrive)


def on_resistance_reference(length, width, mobility_cox, alpha, vph, vth):
    """Equation (2): the isolation node starts at Vph - Vth and bootstraps by alpha Vph."""
    return _resistance(length, width, mobility_cox, alpha * vph - 2 * vth, "equation (2)")


def on_resistance_port(length, width, mobility_cox, v_init, alpha, vph, vth):
    """Equation (2) with the port's overdrive: the node starts at V_init from VDDH."""
    return _resistance(length, width, mobility_cox, v_init + alpha * vph - vph - vth, "port form of equation (2)")


# ============================================================================
# Write energy against activity
# ============================================================================

def energy_conventional(decoder, word_line, bit, columns, activity):
    """Equation (3): E_con = E_decCon + E_wrldCon + a n E_bitCon."""
    return decoder + word_line + activity * columns * bit


def energy_recovery(decoder, word_line, bit_drive, bit_internal, columns, activity):
    """Equation (4): E_ER = E_decER + E_wrldER + n (E_bitDER + a E_bitIER)."""
    return decoder + word_line + columns * (bit_drive + activity * bit_internal)


def per_column(decoder, word_line, bit_every_write, columns):
    """F or S: the column's own energy in every write plus its share of the row path."""
    return (decoder + word_line) / columns + bit_every_write


def _check_activity(activity):
    if not 0 <= activity <= 1:
        raise ModelError(f"activity {activity} lies outside 0 to 1")


def ratio(f, i, s, b, activity):
    """E_ER / E_con per column: (F + a I) / (S + a B)."""
    _check_activity(activity)
    conventional = s + activity * b
    if conventional <= 0:
        raise ModelError("the conventional write costs nothing at this activity")
    return (f + activity * i) / conventional


def crossover(f, i, s, b):
    """Activity at which both paths cost the same, or None when they do not cross between 0 and 1."""
    if b == i:
        return None
    activity = (f - s) / (b - i)
    return activity if 0 <= activity <= 1 else None


def write_after_idle_ratio(f, i, p, s, b, activity):
    """A write that follows a CS = 0 cycle pays the penalty P on the energy-recovery side only."""
    _check_activity(activity)
    return (f + activity * i + p) / (s + activity * b)


def burst_energy(f, i, p, s, b, activity, writes):
    """Energy per write of a burst of writes that follows a CS = 0 cycle: (energy recovery, conventional)."""
    _check_activity(activity)
    if writes < 1:
        raise ModelError(f"a burst of {writes} writes")
    return f + activity * i + p / writes, s + activity * b


def break_even_burst(f, i, p, s, b, activity):
    """Fewest writes in a burst for which the energy-recovery path costs no more, or None if it never does."""
    _check_activity(activity)
    saving = (s + activity * b) - (f + activity * i)
    if saving <= 0:
        return None
    return max(1, math.ceil(p / saving - 1e-12))


def system_energy(phase_fj, supply_fj, efficiency):
    """Net phase energy through a generator of the given efficiency, plus the DC supplies."""
    if not 0 < efficiency <= 1:
        raise ModelError(f"generator efficiency {efficiency} lies outside 0 to 1")
    return phase_fj / efficiency + supply_fj


def agreement_pct(model_fj, transistor_fj):
    if transistor_fj <= 0:
        raise ModelError(f"the transistor run's write energy is {transistor_fj} fJ")
    return 100 * abs(model_fj - transistor_fj) / transistor_fj


# ============================================================================
# Read
# ============================================================================

def read_error_rate(differential_mv, differential_sigma_mv, offset_sigma_mv):
    """Chance that the sense amplifier's offset exceeds the bit-line differential, both taken as Gaussian."""
    if differential_sigma_mv < 0 or offset_sigma_mv < 0:
        raise ModelError("a spread cannot be negative")
    sigma = math.hypot(differential_sigma_mv, offset_sigma_mv)
    if sigma == 0:
        raise ModelError("the read error rate needs a spread of the differential or the offset")
    return 0.5 * math.erfc(differential_mv / (sigma * math.sqrt(2)))


def read_error_log10(differential_mv, differential_sigma_mv, offset_sigma_mv):
    """Base-10 logarithm of the read error rate, kept finite where the rate itself underflows."""
    rate = read_error_rate(differential_mv, differential_sigma_mv, offset_sigma_mv)
    if rate > 1e-300:
        return math.log10(rate)
    # Gaussian tail, Q(z) = exp(-z^2 / 2) / (z sqrt(2 pi)) for large z
    z = differential_mv / math.hypot(differential_sigma_mv, offset_sigma_mv)
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi))) / math.log(10)


def sigma_of(samples):
    """Sample standard deviation of a few fixed-seed mismatch runs."""
    values = [float(value) for value in samples]
    if len(values) < 2:
        raise ModelError(f"a spread needs at least two samples, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ModelError("a sample is not a finite number")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# ============================================================================
# Block figures
# ============================================================================

def figure(figures, name):
    """A finite number from a mapping of printed figures; a missing or garbled one is an error."""
    if name not in figures:
        raise ModelError(f"missing figure {name}")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise ModelError(f"figure {name} is not a number: {figures[name]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"figure {name} is not finite: {value}")
    return value
