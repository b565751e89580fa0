# ============================================================================
# test_model.py   Write-energy model against known answers
# ============================================================================

import math

import pytest

from konvel import model

# Energy Recovery for the Design of High-Speed, Low-Power Static RAMs,
# section 3: table 1 (energy recovery) and table 2 (conventional), in pJ, for
# a 256 x 256 array at 200 MHz and 5 V
COLUMNS = 256
DECODER_ER, WORD_LINE_ER, BIT_DRIVE_ER, BIT_INTERNAL_ER = 100.38, 18.29, 11.04, 1.14
DECODER_CON, WORD_LINE_CON, BIT_CON = 360.67, 43.87, 50.56

# Same reference, sections 2 and 3: M3 of 32 um at 0.8 um and 5 V, 192 ohm
# from equation (1), about half of that from equation (2). The mobility-oxide
# product, threshold and alpha are usual figures of a 0.8 um process, not the
# reference's.
REFERENCE_LENGTH, REFERENCE_WIDTH, REFERENCE_VPH = 0.8e-6, 32e-6, 5.0
REFERENCE_MOBILITY_COX, REFERENCE_VTH, REFERENCE_ALPHA = 1.08e-4, 0.75, 0.9
REFERENCE_OHM = 192


def reference_terms():
    f = model.per_column(DECODER_ER, WORD_LINE_ER, BIT_DRIVE_ER, COLUMNS)
    s = model.per_column(DECODER_CON, WORD_LINE_CON, 0.0, COLUMNS)
    return f, BIT_INTERNAL_ER, s, BIT_CON


# ----------------------------------------------------------------------------
# Equations (3) and (4)
# ----------------------------------------------------------------------------

def test_reference_ratio_at_half_activity():
    f, i, s, b = reference_terms()
    assert model.ratio(f, i, s, b, 0.5) == pytest.approx(0.45, abs=0.005)


def test_reference_crossover():
    f, i, s, b = reference_terms()
    assert model.crossover(f, i, s, b) == pytest.approx(0.20, abs=0.005)


def test_per_column_terms_give_the_equations_ratio():
    f, i, s, b = reference_terms()
    for activity in (0.0, 0.3, 1.0):
        whole = (model.energy_recovery(DECODER_ER, WORD_LINE_ER, BIT_DRIVE_ER, BIT_INTERNAL_ER, COLUMNS, activity)
                 / model.energy_conventional(DECODER_CON, WORD_LINE_CON, BIT_CON, COLUMNS, activity))
        assert model.ratio(f, i, s, b, activity) == pytest.approx(whole, rel=1e-12)


def test_ratio_terms_not_swapped():
    # F = 20, I = 40, S = 10, B = 100 at a = 0.5 gives 40 / 60
    assert model.ratio(20, 40, 10, 100, 0.5) == pytest.approx(2 / 3)
    assert model.ratio(40, 20, 10, 100, 0.5) == pytest.approx(50 / 60)
    assert model.ratio(20, 40, 100, 10, 0.5) == pytest.approx(40 / 105)


def test_crossover_outside_range_is_none():
    assert model.crossover(50, 10, 10, 20) is None
    assert model.crossover(10, 30, 10, 30) is None


def test_activity_outside_range_fails():
    with pytest.raises(model.ModelError):
        model.ratio(1, 1, 1, 1, 1.5)


# ----------------------------------------------------------------------------
# After a CS = 0 cycle and in bursts
# ----------------------------------------------------------------------------

def test_write_after_idle_adds_the_penalty_to_energy_recovery_only():
    assert model.write_after_idle_ratio(20, 40, 30, 10, 100, 0.5) == pytest.approx(70 / 60)


def test_break_even_burst():
    # ER 20 fJ and conventional 40 fJ per write, 30 fJ penalty: two writes
    assert model.break_even_burst(10, 20, 30, 10, 60, 0.5) == 2
    er, conventional = model.burst_energy(10, 20, 30, 10, 60, 0.5, 2)
    assert (er, conventional) == (pytest.approx(35), pytest.approx(40))
    assert model.burst_energy(10, 20, 30, 10, 60, 0.5, 1)[0] > conventional


def test_no_break_even_when_energy_recovery_costs_more():
    assert model.break_even_burst(25, 74, 34, 10, 97, 0.5) is None


def test_empty_burst_fails():
    with pytest.raises(model.ModelError):
        model.burst_energy(10, 20, 30, 10, 60, 0.5, 0)


def test_system_energy_divides_phase_energy_only():
    assert model.system_energy(20, 30, 0.5) == pytest.approx(70)
    with pytest.raises(model.ModelError):
        model.system_energy(20, 30, 0)


def test_agreement():
    assert model.agreement_pct(110, 100) == pytest.approx(10)
    assert model.agreement_pct(90, 100) == pytest.approx(10)
    with pytest.raises(model.ModelError):
        model.agreement_pct(90, 0)


# ----------------------------------------------------------------------------
# Equations (1) and (2)
# ----------------------------------------------------------------------------

def test_line_voltage_known_points():
    rise, c = 1e-9, 100e-15
    r = rise / c
    assert model.line_voltage(rise, r, c, rise, 1.0) == pytest.approx(math.exp(-1))
    assert model.line_voltage(2 * rise, r, c, rise, 1.0) == pytest.approx(1 - (1 - math.exp(-1)) * math.exp(-1))
    assert model.line_voltage(rise, 0, c, rise, 1.2) == 1.2
    assert model.line_voltage(rise, 10, c, rise, 1.0) == pytest.approx(1 - 10 * c / rise, rel=1e-6)


def test_line_voltage_before_ramp_end_fails():
    with pytest.raises(model.ModelError):
        model.line_voltage(0.5e-9, 100, 1e-15, 1e-9, 1.0)


def test_resistance_for_swing_inverts_equation_one():
    r = model.resistance_for_swing(0.95, 3.5e-9, 64e-15, 1.5e-9)
    assert model.line_voltage(3.5e-9, r, 64e-15, 1.5e-9, 1.0) == pytest.approx(0.95, abs=1e-9)
    assert model.line_voltage(3.5e-9, 2 * r, 64e-15, 1.5e-9, 1.0) < 0.9


def test_reference_on_resistance_is_of_the_order_of_its_192_ohm():
    r = model.on_resistance_reference(REFERENCE_LENGTH, REFERENCE_WIDTH, REFERENCE_MOBILITY_COX,
                                      REFERENCE_ALPHA, REFERENCE_VPH, REFERENCE_VTH)
    assert 0.3 * REFERENCE_OHM < r < REFERENCE_OHM


def test_reference_form_has_no_solution_at_the_ports_slow_corner():
    # Konvel Architecture, section 5: alpha 0.85, Vph 1.08 V, Vth 0.91 V at ss
    with pytest.raises(model.ModelError):
        model.on_resistance_reference(0.45e-6, 2.5e-6, 1e-4, 0.85, 1.08, 0.91)


def test_port_form_uses_the_initial_level():
    # V_init 1.50, alpha 0.85, Vph 1.2, Vth 0.84: overdrive 0.48 V at tt
    r = model.on_resistance_port(0.45e-6, 2.5e-6, 1e-4, 1.50, 0.85, 1.2, 0.84)
    assert r == pytest.approx(0.45 / (1e-4 * 2.5 * 0.48))
    assert model.on_resistance_port(0.45e-6, 5e-6, 1e-4, 1.50, 0.85, 1.2, 0.84) == pytest.approx(r / 2)


# ----------------------------------------------------------------------------
# Read error rate and figures
# ----------------------------------------------------------------------------

def test_read_error_rate_at_three_sigma():
    assert model.read_error_rate(30, 0, 10) == pytest.approx(1.35e-3, rel=0.01)
    assert model.read_error_rate(30, 10, 0) == pytest.approx(1.35e-3, rel=0.01)
    assert model.read_error_rate(60, 0, 10) == pytest.approx(9.87e-10, rel=0.01)
    assert model.read_error_rate(-30, 0, 10) == pytest.approx(1 - 1.35e-3, rel=1e-4)


def test_read_error_log10_stays_finite_past_underflow():
    assert model.read_error_log10(30, 0, 10) == pytest.approx(-2.869, abs=0.01)
    # z = 100: Q = exp(-5000) / (100 sqrt(2 pi)), far below the smallest float
    assert model.read_error_log10(1000, 0, 10) == pytest.approx(-5000 / 2.302585 - 2.399, abs=0.01)
    assert model.read_error_log10(1000, 0, 20) > model.read_error_log10(1000, 0, 10)


def test_sigma_of_samples():
    assert model.sigma_of([1, 3]) == pytest.approx(2 ** 0.5)
    assert model.sigma_of([3, 1, 2]) == model.sigma_of([1, 2, 3]) == pytest.approx(1.0)
    for bad in ([1.0], [1.0, float("nan")]):
        with pytest.raises(model.ModelError):
            model.sigma_of(bad)


def test_read_error_rate_needs_a_spread():
    with pytest.raises(model.ModelError):
        model.read_error_rate(30, 0, 0)
    with pytest.raises(model.ModelError):
        model.read_error_rate(30, -1, 10)


def test_figure_missing_or_garbled_fails():
    assert model.figure({"f_fj": "24.7"}, "f_fj") == 24.7
    for figures in ({}, {"f_fj": "n/a"}, {"f_fj": float("nan")}, {"f_fj": None}):
        with pytest.raises(model.ModelError):
            model.figure(figures, "f_fj")
