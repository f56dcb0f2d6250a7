# -----------------------------------------------------------------------------
# test_model.py   known answers of the calibration loop model
# -----------------------------------------------------------------------------

import numpy as np

from mundcc import model

BINARY = 2.0 ** np.arange(8)
CODES  = np.arange(256)


def ideal_loop(D_code, f_in=2e9):
    return model.Loop(f_in, D_code, model.coarse_window(160e-6, 0.0), model.fine_window(40e-6, 0.0),
                      sigma_n=0.0)


def linear_table(points_per_code=0.3):
    return np.clip(50.0 + points_per_code * (CODES - 128), 0.0, 100.0)


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_windows_integrate_between_dump_and_hold():
    assert model.coarse_window(0, 0).N_int == 6
    assert model.fine_window(0, 0).N_int == 54


def test_coarse_locks_on_alternation_and_on_pairs():
    up, down = 1, 0
    def history(*decisions):        # oldest first
        value = 0
        for decision in decisions:
            value = (value << 1) | decision
        return value
    assert model.locks(model.COARSE, 2, history(up, down, up), 128)
    assert model.locks(model.COARSE, 3, history(up, up, down, down), 128)
    assert model.locks(model.COARSE, 3, history(down, down, up, up), 128)
    assert not model.locks(model.COARSE, 3, history(up, up, up, down), 128)
    assert not model.locks(model.COARSE, 2, history(up, up, down, down), 128)
    assert not model.locks(model.COARSE, 3, history(down, up, up, up), 128)


def test_three_codes_off_freezes_next_to_the_target():
    result = model.run(ideal_loop(linear_table()), 50.0, code_init=125, cycles=400)
    assert result.freeze_cycle is not None and result.freeze_cycle < 400
    assert abs(result.code - 128) <= 1
    assert abs(np.mean(result.duty[384:400]) - 50.0) <= 0.3


def test_target_beyond_reach_freezes_at_the_end_stop():
    result = model.run(ideal_loop(linear_table(0.05)), 35.0)
    assert result.code == 255
    assert result.freeze_cycle is not None


def test_code_steps_one_a_window():
    result = model.run(ideal_loop(linear_table()), 40.0)
    codes = [code for _, code in result.changes]
    assert all(abs(after - before) <= 1 for before, after in zip(codes, codes[1:]))


# ------------------------------------------------------------------------------
# Forward table and dither
# ------------------------------------------------------------------------------

def test_binary_carries_give_binary_weights():
    weights = model.bit_weights(np.full(8, 0.3), np.full(8, 0.3))
    assert np.allclose(weights, BINARY)


def test_table_passes_through_readings():
    readings = {code: 50.0 + 0.3 * (code - 128) for code in (64, 96, 127, 128, 160, 192)}
    running = {code: True for code in readings}
    table = model.forward_table(readings, running, BINARY)
    assert all(abs(table[code] - value) < 1e-9 for code, value in readings.items())


def test_wide_unit_source_quadruples_the_dither():
    readings = {code: 50.0 + 0.3 * (code - 128) for code in (64, 96, 128, 160, 192)}
    running = {code: True for code in readings}
    wide = BINARY.copy()
    wide[0] = 4.0
    wide *= 255 / wide.sum()
    nominal = model.dither_pp_pct(ideal_loop(model.forward_table(readings, running, BINARY)), step=0.5)
    faulty = model.dither_pp_pct(ideal_loop(model.forward_table(readings, running, wide)), step=0.5)
    assert nominal < 0.35
    assert faulty > 3 * nominal
