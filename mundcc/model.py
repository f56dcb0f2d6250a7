# -----------------------------------------------------------------------------
# model.py   calibration loop model with errors and noise
# -----------------------------------------------------------------------------
"""The calibration loop window by window, as the control logic runs it.

Every window integrates the output duty error on the pump caps, the
comparator decides on the cap difference, and the counter and lock detector
follow the control logic exactly. Time is counted in input cycles from the
release of rst_n.
"""

import math
from dataclasses import dataclass, field

import numpy as np

# ==============================================================================
# Sequence, in input cycles
# ==============================================================================
# The pump integrates from the end of the dump, the window's first logic
# cycle, to the middle of its second-last logic cycle, and holds a full logic
# cycle for the strobe, so N_int is two and a half logic cycles short of the
# window and starts a logic cycle in. The decision is taken in the next
# window's dump and acts at its end, where that window's integration starts.

LOGIC_CYCLE  = 4        # input cycles a div_clk cycle
FIRST_EDGE   = 1        # first div_clk edge after release
SYNC         = 2 * LOGIC_CYCLE    # reset synchronizer
ANALOG       = 8 * LOGIC_CYCLE
CODE_MAX     = 255
CODE_INIT    = 128
CYCLE_LIMIT  = 100000   # a run that has not frozen by then is reported as such

COARSE, FINE, FROZEN = "coarse", "fine", "frozen"


@dataclass
class Window:
    N_win: int          # input cycles a window
    I_cp: float         # A, pump current seen by the caps, from the measured gain
    e_sense: float      # points, duty read by the pump less the duty at clk_out

    @property
    def N_int(self):
        return self.N_win - 2 * LOGIC_CYCLE - LOGIC_CYCLE // 2

    @property
    def N_start(self):
        return LOGIC_CYCLE


def coarse_window(I_cp, e_sense):
    return Window(4 * LOGIC_CYCLE, I_cp, e_sense)


def fine_window(I_cp, e_sense):
    return Window(16 * LOGIC_CYCLE, I_cp, e_sense)


@dataclass
class Loop:
    f_in: float             # Hz
    D_code: np.ndarray      # %, output duty at each code for a 50 % input
    coarse: Window
    fine: Window
    C_int: float = 0.5e-12  # F, each pump cap
    V_os: float = 0.0       # V, comparator offset, cap_p - cap_n at the flip
    sigma_n: float = 0.5e-3 # V rms, comparator noise a decision
    sigma_j: float = 0.0    # s rms, additive jitter of each edge

    @property
    def T_in(self):
        return 1.0 / self.f_in

    @property
    def sigma_D(self):
        """Duty noise of one cycle in points; two edges, independent."""
        return 100.0 * math.sqrt(2.0) * self.sigma_j / self.T_in

    def gain_mv_per_point(self, window):
        return 1e3 * 2.0 * window.I_cp * window.N_int * self.T_in / self.C_int / 100.0


@dataclass
class Run:
    D_in: float
    code_init: int
    freeze_cycle: int = None
    code: int = None
    changes: list = field(default_factory=list)     # (cycle, code) from each window edge
    fine_codes: list = field(default_factory=list)  # code at the start of each fine window, then the last
    duty: np.ndarray = None                         # % at each input cycle from release


def to_dict(loop):
    """Parameters of a loop, for another bench to run the same model."""
    return {"f_in": loop.f_in, "D_code": [float(value) for value in loop.D_code],
            "coarse": [loop.coarse.N_win, loop.coarse.I_cp, loop.coarse.e_sense],
            "fine": [loop.fine.N_win, loop.fine.I_cp, loop.fine.e_sense],
            "C_int": loop.C_int, "V_os": loop.V_os, "sigma_n": loop.sigma_n, "sigma_j": loop.sigma_j}


def from_dict(values):
    return Loop(f_in=values["f_in"], D_code=np.array(values["D_code"]),
                coarse=Window(*values["coarse"]), fine=Window(*values["fine"]),
                C_int=values["C_int"], V_os=values["V_os"], sigma_n=values["sigma_n"], sigma_j=values["sigma_j"])


# ==============================================================================
# Forward path
# ==============================================================================

def bit_weights(carry_steps, k_code):
    """DAC bit weights in LSB from the duty step at each carry.

    The step from a code with t trailing ones carries into bit t, so its
    current is s_t = w_t - sum(w_j, j < t). carry_steps[t] is that step in
    points and k_code[t] the local duty per code from the coarse sweep. The
    weights are scaled to a full scale of 255 LSB.
    """
    weights = []
    for step, gain in zip(carry_steps, k_code):
        s_t = step / gain
        weights.append(s_t + sum(weights))
    weights = np.array(weights)
    return weights * CODE_MAX / weights.sum()


def dac_current(code, w):
    return sum(w[bit] for bit in range(len(w)) if (code >> bit) & 1)


def forward_table(readings, running, w, reach=40.0):
    """D_code at every code: duty against DAC current through the measured codes.

    Between running codes the duty is linear in the DAC current, so every
    step follows the measured bit weights and not a binary ladder. Beyond the
    last running code at either end the slope of the running codes within
    `reach` LSB of it carries on, up to the first code read with the clock
    stopped, which holds from there on.
    """
    I_all = np.array([dac_current(code, w) for code in range(CODE_MAX + 1)])
    nodes = sorted((dac_current(code, w), readings[code], running[code]) for code in readings)
    I_run = np.array([current for current, _, runs in nodes if runs])
    D_run = np.array([value for _, value, runs in nodes if runs])
    if I_run.size < 2:
        raise ValueError("fewer than two codes were read with the clock running")
    D_code = np.interp(I_all, I_run, D_run)

    for end, beyond in ((I_run[0], I_all < I_run[0]), (I_run[-1], I_all > I_run[-1])):
        near = np.abs(I_run - end) <= reach
        slope = np.polyfit(I_run[near], D_run[near], 1)[0] if near.sum() > 1 else 0.0
        D_code[beyond] = D_run[I_run == end][0] + slope * (I_all[beyond] - end)

    for current, value, runs in nodes:
        if not runs and current < I_run[0]:
            D_code[I_all <= current] = value
        elif not runs and current > I_run[-1]:
            D_code[I_all >= current] = value
    return np.clip(D_code, 0.0, 100.0)


# ==============================================================================
# Loop
# ==============================================================================

def locks(state, decisions, history, code):
    """The lock detector on a new decision, as the control logic has it.

    history holds the new decision in bit 0 and the three before it above,
    decisions the count taken in this state before the new one, and code the
    code that the new decision steps from.
    """
    bits = [(history >> index) & 1 for index in range(4)]
    alternating = bits[0] != bits[1] and bits[1] != bits[2]
    paired = bits[0] == bits[1] and bits[1] != bits[2] and bits[2] == bits[3]
    reversed_ = bits[0] != bits[1]
    at_end_stop = ((history & 0b111) == 0b111 and code == CODE_MAX) or ((history & 0b111) == 0 and code == 0)
    return (state == FINE and decisions != 0 and reversed_) \
        or (decisions >= 2 and (alternating or at_end_stop)) \
        or (decisions == 3 and paired)


def run(loop, D_in, code_init=CODE_INIT, cycles=0, seed=0):
    """From release of rst_n until frozen, and on to `cycles` if that is later."""
    rng = np.random.default_rng(seed)
    result = Run(D_in, code_init)
    code = code_init
    result.changes.append((0, code))

    # The analog pair's correction is left out of the duty in ANALOG. Nothing
    # of it is left at COARSE, which neutralises the pair and dumps the caps.
    history = 0         # last three decisions, newest in bit 0
    decisions = 0
    state = COARSE
    t = FIRST_EDGE + SYNC + ANALOG
    sigma_D = loop.sigma_D
    noise = [sigma_D * rng.standard_normal(t)]

    while state != FROZEN:
        if t > CYCLE_LIMIT:
            break
        window = loop.coarse if state == COARSE else loop.fine
        if state == FINE:
            result.fine_codes.append(code)

        # Integration over the window
        D_out = loop.D_code[code] + (D_in - 50.0)
        D_n = D_out + sigma_D * rng.standard_normal(window.N_win)
        noise.append(D_n - D_out)
        pumped = D_n[window.N_start:window.N_start + window.N_int]
        V_int = window.I_cp * loop.T_in / loop.C_int * np.sum(1.0 - 2.0 * (pumped + window.e_sense) / 100.0)
        up = int(V_int + loop.sigma_n * rng.standard_normal() > loop.V_os)
        t += window.N_win

        # Counter and lock detector on the registered decision
        history_next = ((history << 1) | up) & 0b1111
        code_next = min(code + 1, CODE_MAX) if up else max(code - 1, 0)
        locked = locks(state, decisions, history_next, code)

        code = code_next
        history = history_next & 0b111
        result.changes.append((t + LOGIC_CYCLE, code))
        if locked:
            state = FINE if state == COARSE else FROZEN
            decisions = 0
        elif decisions != 3:
            decisions += 1

    if state == FROZEN:
        result.freeze_cycle = t + LOGIC_CYCLE
        result.code = code
        result.fine_codes.append(code)

    # Duty of every cycle, with the jitter that the windows read
    length = max(cycles, t + LOGIC_CYCLE)
    D_code = np.empty(length)
    for (start, value), (end, _) in zip(result.changes, result.changes[1:] + [(length, None)]):
        D_code[start:end] = loop.D_code[value]
    noise.append(sigma_D * rng.standard_normal(max(length - t, 0)))
    result.duty = D_code + (D_in - 50.0) + np.concatenate(noise)[:length]
    return result


# ==============================================================================
# Figures
# ==============================================================================

def input_duties(step):
    return np.round(np.arange(35.0, 65.0 + step / 2, step), 6)


def cal_time_us(loop, code_init=CODE_INIT, step=0.5):
    """Release to frozen, worst over the 35 to 65 % inputs, in us."""
    worst = 0
    for index, D_in in enumerate(input_duties(step)):
        result = run(loop, D_in, code_init, seed=index)
        if result.freeze_cycle is None:
            raise ValueError(f"the model does not freeze within {CYCLE_LIMIT} cycles at {D_in:g} % input")
        worst = max(worst, result.freeze_cycle)
    return 1e6 * worst * loop.T_in


def dither_pp_pct(loop, code_init=CODE_INIT, step=0.05):
    """Output duty moved by the code toggling in fine tuning, peak to peak.

    Fine tuning freezes on the first reversal of its own decisions, so the
    code walks one way and then steps back once, between two neighbouring
    codes. The dither is the duty difference of that last pair. It is taken
    as the worst over inputs 0.05 point apart, finer than a code step, so
    every code pair that a 35 to 65 % input can settle on is visited.
    """
    worst = 0.0
    for index, D_in in enumerate(input_duties(step)):
        result = run(loop, D_in, code_init, seed=index)
        if result.freeze_cycle is None:
            raise ValueError(f"the model does not freeze within {CYCLE_LIMIT} cycles at {D_in:g} % input")
        last_pair = result.fine_codes[-2:]
        worst = max(worst, abs(loop.D_code[last_pair[0]] - loop.D_code[last_pair[-1]]))
    return worst


def duty_at(loop, D_in, code_init, cycle, count=16, seed=0):
    """Mean output duty of the `count` cycles that end at input cycle `cycle`."""
    result = run(loop, D_in, code_init, cycles=cycle, seed=seed)
    return float(np.mean(result.duty[cycle - count:cycle]))
