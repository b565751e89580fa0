# ============================================================================
# test_check_model.py   Model-bench measurements on known waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_energy, check_model, waveform

NS = 1e-9
FJ = 1e-15
VDD = 1.2
VDDH = 2.4
STOP_NS = 170
STEP_NS = 0.01

# Sources and inputs that each block run writes
RUN_SOURCES = {
    "column": ("phi1", "phi2", "phi1_col", "phi2_latch", "vdd_col", "vddh_col"),
    "row": ("phi1", "phi2", "phi1_row", "phi1_latch", "phi2_addr", "phi2_latch", "vdd", "vdd_row", "vddh_row",
            "vddh_addr"),
    "control": ("phi1", "phi2", "phi1_ctl", "phi2_ctl", "vdd_ctl", "vddh_ctl"),
    "column_conv": ("phi2", "phi2_latch", "vdd_col"),
    "row_conv": ("phi1", "phi2", "phi1_latch", "phi2_latch", "vdd", "vdd_row"),
}
RUN_INPUTS = {
    "column": ("wr", "ws", "wqb", "phi2b", "pcb", "sae"),
    "row": ("pre", "phi1b", "phi2b"),
    "control": (),
    "column_conv": ("wr", "wqb", "phi1b", "phi2b", "pcb", "sae"),
    "row_conv": ("pre", "phi1b", "phi2b"),
}


def grid(step_ns=STEP_NS, stop_ns=STOP_NS):
    return numpy.arange(0, stop_ns + step_ns / 2, step_ns) * NS


def ramp(time, start_ns, rise_ns=1.0, level=VDD):
    return level * numpy.clip((time / NS - start_ns) / rise_ns, 0, 1)


def run(name, currents=None, step_ns=STEP_NS, waves=None):
    """One block run: every source at its level drawing a current (A, delivered, a number or an array), inputs idle
    low, and the swing waveforms given."""
    time = grid(step_ns)
    columns = {}
    for source in RUN_SOURCES[name]:
        level = VDDH if source.startswith("vddh") else VDD
        columns[f"v_{source}"] = numpy.full(time.shape, level)
        value = (currents or {}).get(source, 0.0)
        columns[f"i_{source}"] = -(value(time) if callable(value) else numpy.full(time.shape, value))
    for node in RUN_INPUTS[name]:
        columns[f"in_{node}"] = numpy.zeros(time.shape)
        columns[f"src_{node}"] = numpy.zeros(time.shape)
    for column, values in (waves or {}).items():
        columns[column] = values(time)
    return waveform.Waveforms(time, columns, f"synthetic {name}")


def swings():
    """Lines that reach 95% of VDD at known times: BLB 1.5 ns into the PHI1 of cycle 8 (then back to 0), word line 0
    at 1.2 ns, predecoded line a0 1.0 ns into the PHI2 of cycle 7, and BL 0.9 V above BLB at the sense edge."""
    cycle = check_model.SWING_CYCLE * 10
    sense = (check_model.SENSED_READ + 1) * 10 + 4.25
    return {
        "column": {"wave_blb": lambda t: ramp(t, cycle, 1.5 / 0.95) - ramp(t, cycle + 4),
                   "wave_bl": lambda t: numpy.where(t / NS > sense - 1, 0.9, 0.0),
                   "wave_sae": lambda t: ramp(t, sense - 0.5, 1.0)},
        "column_conv": {"wave_blb": lambda t: ramp(t, cycle, 2.0 / 0.95), "wave_bl": lambda t: 0 * t,
                        "wave_sae": lambda t: ramp(t, sense - 0.5, 1.0)},
        "row": {"wave_wl0": lambda t: ramp(t, cycle, 1.2 / 0.95), "wave_wl1": lambda t: 0 * t,
                "wave_pa0": lambda t: ramp(t, cycle - 5, 1.0 / 0.95)},
        "row_conv": {"wave_wl0": lambda t: ramp(t, cycle, 0.8 / 0.95), "wave_wl1": lambda t: 0 * t,
                     "wave_pa0": lambda t: ramp(t, cycle - 5, 0.5 / 0.95)},
    }


def runs(currents=None):
    waves = swings()
    return {name: run(name, (currents or {}).get(name), waves=waves.get(name)) for name in RUN_SOURCES}


def per_cycle(values):
    """A current that takes one value a cycle, from a mapping of cycle to amps (0 elsewhere)."""
    def current(time):
        cycle = numpy.floor(time / (10 * NS) + 1e-9).astype(int)
        return numpy.array([values.get(int(k), 0.0) for k in cycle])
    return current


# ----------------------------------------------------------------------------
# Energies of sources and inputs
# ----------------------------------------------------------------------------

def test_source_energy_is_voltage_times_charge():
    # 64 uA from 1.2 V for 10 ns is 768 fJ
    waves = run("column", {"vdd_col": 64e-6})
    assert check_model.source_energy(waves, "vdd_col", 80 * NS, 90 * NS) == pytest.approx(768 * FJ, rel=1e-6)
    assert check_model.source_energy(waves, "vddh_col", 80 * NS, 90 * NS) == pytest.approx(0, abs=1e-20)


def input_run(current, source):
    time = grid()
    columns = {"in_wr": current(time), "src_wr": source(time)}
    return waveform.Waveforms(time, columns, "synthetic input")


def test_input_charge_on_a_rising_edge_counts_at_the_supply():
    # a source rising over 1 ns from 81 ns; 100 uA flows into the line while it rises, 100 fC
    waves = input_run(lambda t: numpy.where((t > 81 * NS) & (t < 82 * NS), 100e-6, 0.0),
                      lambda t: ramp(t, 81) - ramp(t, 84))
    assert check_model.input_energy(waves, "wr", VDD, 80 * NS, 90 * NS) == pytest.approx(120 * FJ, rel=0.02)
    assert check_model.input_energy(waves, "wr", VDDH, 80 * NS, 90 * NS) == pytest.approx(240 * FJ, rel=0.02)


def test_input_charge_while_falling_or_low_goes_to_vss():
    # charge drawn from the line as it falls and coupling in while it is low cost the driver nothing
    falling = input_run(lambda t: numpy.where((t > 84 * NS) & (t < 85 * NS), -100e-6, 0.0),
                        lambda t: ramp(t, 81) - ramp(t, 84))
    low = input_run(lambda t: numpy.where((t > 86 * NS) & (t < 87 * NS), 100e-6, 0.0),
                    lambda t: ramp(t, 81) - ramp(t, 84))
    assert check_model.input_energy(falling, "wr", VDD, 80 * NS, 90 * NS) == pytest.approx(0, abs=1e-18)
    assert check_model.input_energy(low, "wr", VDD, 80 * NS, 90 * NS) == pytest.approx(0, abs=1e-18)


def test_coupling_while_high_nets_out():
    # a held line pushed up and pulled back by the same charge returns it to the supply
    def coupling(time):
        return (numpy.where((time > 82.5 * NS) & (time < 83 * NS), 50e-6, 0.0)
                - numpy.where((time > 83 * NS) & (time < 83.5 * NS), 50e-6, 0.0))
    waves = input_run(coupling, lambda t: ramp(t, 81) - ramp(t, 84))
    assert check_model.input_energy(waves, "wr", VDD, 80 * NS, 90 * NS) == pytest.approx(0, abs=1e-18)
    one_way = input_run(lambda t: numpy.where((t > 82.5 * NS) & (t < 83 * NS), 50e-6, 0.0),
                        lambda t: ramp(t, 81) - ramp(t, 84))
    assert check_model.input_energy(one_way, "wr", VDD, 80 * NS, 90 * NS) == pytest.approx(30 * FJ, rel=0.02)


def test_source_resistance_takes_the_sum_of_the_currents():
    # 1 mA and 2 mA on different grids through 5 ohm for 10 ns: 5 (3 mA)^2 10 ns = 450 fJ, not 5 (1 + 4) 10 = 250
    first = run("column", {"phi1": 1e-3}, step_ns=0.05)
    second = run("row", {"phi1": 2e-3}, step_ns=0.013)
    loss = check_model.resistance_loss([(first, "i_phi1"), (second, "i_phi1")], 80 * NS, 90 * NS)
    assert loss == pytest.approx(450 * FJ, rel=1e-3)
    with pytest.raises(waveform.WaveformError):
        check_model.resistance_loss([], 80 * NS, 90 * NS)


# ----------------------------------------------------------------------------
# Swing times and the sense differential
# ----------------------------------------------------------------------------

def test_rise_time_interpolates_the_crossing():
    waves = run("row", waves={"wave_wl0": lambda t: ramp(t, 80, 2.0)})
    assert check_model.rise_time(waves, "wave_wl0", 0.95 * VDD, 80 * NS, 85 * NS) == pytest.approx(1.9 * NS, rel=1e-4)
    assert check_model.rise_time(waves, "wave_wl0", 0.5 * VDD, 80 * NS, 85 * NS) == pytest.approx(1.0 * NS, rel=1e-4)


def test_a_line_that_never_swings_or_starts_high_fails():
    low = run("row", waves={"wave_wl0": lambda t: 0.9 * ramp(t, 80)})
    with pytest.raises(waveform.WaveformError, match="does not reach"):
        check_model.rise_time(low, "wave_wl0", 0.95 * VDD, 80 * NS, 85 * NS)
    high = run("row", waves={"wave_wl0": lambda t: numpy.full(t.shape, VDD)})
    with pytest.raises(waveform.WaveformError, match="already above"):
        check_model.rise_time(high, "wave_wl0", 0.95 * VDD, 80 * NS, 85 * NS)


def test_swing_times_of_both_sides_are_told_apart():
    result = check_model.swing_times(runs(), VDD)
    assert result["er_bl_t95_ns"] == pytest.approx(1.5, rel=1e-3)
    assert result["con_bl_t95_ns"] == pytest.approx(2.0, rel=1e-3)
    assert result["er_wl_t95_ns"] == pytest.approx(1.2, rel=1e-3)
    assert result["con_wl_t95_ns"] == pytest.approx(0.8, rel=1e-3)
    assert result["er_pl_t95_ns"] == pytest.approx(1.0, rel=1e-3)
    assert result["con_pl_t95_ns"] == pytest.approx(0.5, rel=1e-3)


def test_sense_differential_at_the_sae_edge():
    # BL at 0.9 V and BLB at 0 when SAE crosses VDD/2
    assert check_model.sense_differential(runs()["column"], VDD) == pytest.approx(900, rel=1e-6)
    late = runs()["column"]
    late.columns["wave_sae"] = numpy.zeros(late.time.shape)
    with pytest.raises(waveform.WaveformError):
        check_model.sense_differential(late, VDD)


# ----------------------------------------------------------------------------
# Both sides from the block runs
# ----------------------------------------------------------------------------

def test_changed_write_is_the_mean_of_both_directions():
    # column VDD: 64 uA in one changed cycle and 128 uA in the other (12 and 24 fJ a column), 32 uA in the
    # unchanged ones (6 fJ)
    changed = {check_model.CHANGED_CYCLES[0]: 64e-6, check_model.CHANGED_CYCLES[1]: 128e-6}
    same = {cycle: 32e-6 for cycle in check_model.SAME_CYCLES}
    result = check_model.evaluate(runs({"column": {"vdd_col": per_cycle({**changed, **same})}}))
    assert result["er_changed_fj"] == pytest.approx(18.0, rel=1e-3)
    assert result["er_same_fj"] == pytest.approx(6.0, rel=1e-3)
    assert result["er_changed_column_fj"] == pytest.approx(18.0, rel=1e-3)
    assert result["con_changed_fj"] == pytest.approx(0.0, abs=1e-9)


def test_control_counts_on_both_sides_and_column_on_its_own():
    currents = {"control": {"vdd_ctl": 64e-6}, "column_conv": {"vdd_col": 128e-6}}
    result = check_model.evaluate(runs(currents))
    assert result["er_same_control_fj"] == pytest.approx(12.0, rel=1e-3)
    assert result["con_same_control_fj"] == pytest.approx(12.0, rel=1e-3)
    assert result["con_same_column_fj"] == pytest.approx(24.0, rel=1e-3)
    assert result["er_same_column_fj"] == pytest.approx(0.0, abs=1e-9)
    assert result["con_same_fj"] == pytest.approx(36.0, rel=1e-3)


def test_write_after_idle_and_the_turn():
    # row VDD: 12 fJ a column in each cycle, 24 more in the two cycles of the write after a CS = 0 cycle, 36 more in
    # the read after a write's window than in the read after a read's
    base = 64e-6
    cycles = {cycle: base for cycle in range(17)}
    first, second = check_model.AFTER_IDLE_CYCLES
    cycles[first] += 64e-6
    cycles[second] += 64e-6
    current = per_cycle(cycles)

    def with_turn(time):
        start, stop = check_model.operation_window(check_model.READ_AFTER_WRITE)
        return current(time) + numpy.where((time >= start) & (time < stop), 192e-6, 0.0)
    result = check_model.evaluate(runs({"row": {"vdd_row": with_turn}}))
    assert result["er_idle_fj"] == pytest.approx(12.0, rel=1e-3)
    assert result["er_changed_after_idle_fj"] == pytest.approx(12.0 + 24.0, rel=1e-3)
    assert result["er_turn_fj"] == pytest.approx(36.0, rel=1e-3)
    assert result["con_turn_fj"] == pytest.approx(0.0, abs=1e-6)


def test_a_missing_input_fails():
    broken = runs()
    del broken["row_conv"].columns["in_phi1b"]
    with pytest.raises(waveform.WaveformError, match="phi1b"):
        check_model.evaluate(broken)


def test_a_source_that_no_block_takes_fails():
    extra = runs()
    extra["column"].columns["i_vdd_sense"] = numpy.zeros(extra["column"].time.shape)
    with pytest.raises(waveform.WaveformError, match="vdd_sense"):
        check_model.evaluate(extra)


def test_a_phase_left_out_of_the_source_resistance_fails():
    extra = runs()
    extra["column_conv"].columns["i_phi1"] = numpy.zeros(extra["column_conv"].time.shape)
    with pytest.raises(waveform.WaveformError, match="phi1 of the column_conv run"):
        check_model.evaluate(extra)


def test_a_missing_run_fails():
    short = runs()
    del short["control"]
    with pytest.raises(waveform.WaveformError, match="control"):
        check_model.evaluate(short)


def test_transistor_run_reads_the_macro_like_the_write_energy_bench():
    time = grid()
    columns = {}
    for name in check_energy.SOURCES + check_energy.BRANCHES:
        columns[f"v_{name}"] = numpy.full(time.shape, VDDH if name.startswith("vddh") else VDD)
        columns[f"i_{name}"] = numpy.zeros(time.shape)
    changed = {check_model.CHANGED_CYCLES[0]: 64e-6, check_model.CHANGED_CYCLES[1]: 192e-6,
               check_model.SAME_CYCLES[0]: 16e-6, check_model.SAME_CYCLES[1]: 48e-6}
    columns["i_vdd_col"] = -per_cycle(changed)(time)
    result = check_model.transistor_run(waveform.Waveforms(time, columns, "synthetic macro"))
    assert result["transistor_fj"] == pytest.approx(24.0, rel=1e-3)
    assert result["transistor_same_fj"] == pytest.approx(6.0, rel=1e-3)
    assert result["transistor_column_fj"] == pytest.approx(24.0, rel=1e-3)
    assert result["transistor_control_fj"] == pytest.approx(0.0, abs=1e-9)
