#!/usr/bin/env python3
"""pi_tb_settle: how long the PI's phase takes to settle after each code change (bench `pi_settle`).

Shows: the deck of bench pi (benches/pi_phase.py: pi + pidac + bias into a ckbuf, the same sources, loads,
code order and largest step) with every code held 2.6 ns (13 I periods). For each code and each period
after its change, the delay from I's rising crossing to the next ckbuf output crossing is set against the
settled delay, the mean of the three periods whose I crossings come 2.0, 2.2 and 2.4 ns after the change.
For each start s, the error of the mean over the three periods from s (as bench pi measures) is found at
every code. Bench pi measures from FIRST_STEP (0.4 ns) after a step to the next code and from FIRST_SLOW
(1.4 ns) after the other changes (pi_phase.segments()); these figures at the four corners set those two
(slow_cold and slow settle slowest). No row reads it, so signoff run leaves it out. Run:
  signoff sim signoff/lavrel.toml pi_settle --corner slow_cold   (one ngspice run, one thread)
Figures (errors in degrees of the 5 GHz clock, codes as numbers):
  settle_deg_s0p4 (... s1p4)           largest |phase of the three periods from s - settled phase| over the
                                       64 codes, s = 0.4, 0.6, 0.8, 1.0, 1.2 or 1.4 ns after the change
  settle_code_s0p4 (...)               the code where that error is largest
  settle_deg_step                      the largest over the codes that bench pi measures from FIRST_STEP,
                                       from FIRST_STEP
  settle_deg_slow                      the largest over the others, from FIRST_SLOW
  inl_abs_deg_settled, min_step_deg_settled, max_step_deg_settled: bench pi's figures from the settled
                                       periods
Comment lines give each code's error per period after its change.
Exits non-zero if the simulation fails or any value is missing or garbled.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pi_phase  # noqa: E402
import spice_run  # noqa: E402

T_CK = pi_phase.T_CK
N_PER = 13                      # I periods a code is held
T_HOLD = N_PER * T_CK           # 2.6 ns
T_SETTLED = 10 * T_CK           # the settled periods: I crossings 2.0, 2.2 and 2.4 ns after the change
SETTLED = [10, 11, 12]          # the same periods, by index after the change
STARTS = [2, 3, 4, 5, 6, 7]     # s = 0.4, 0.6, 0.8, 1.0, 1.2, 1.4 ns, by period index


def period_errors(path, n_codes):
    """Per code and period after its change: delay minus the settled delay, in degrees, wrapped to
    [-180, 180); NaN for the first code's first period, whose I crossing is the run's start. Raises if
    any other I crossing or its output crossing is missing."""
    a = spice_run.read_wrdata(path, 7)
    t = a[:, 0]
    t_i = pi_phase.rising_crossings(t, a[:, 1])
    t_ck = pi_phase.rising_crossings(t, a[:, 5])
    d = np.zeros((n_codes, N_PER))
    for k in range(n_codes):
        for j in range(N_PER):
            want = k * T_HOLD + j * T_CK
            if want == 0:
                d[k, j] = np.nan      # the run starts on this crossing: no sample before it
                continue
            near = t_i[np.abs(t_i - want) < T_CK / 4]
            if len(near) != 1:
                raise pi_phase.PhaseError(f"code {k}, period {j}: {len(near)} I crossings near {want:g} s")
            # the first output crossing at or after it; while the delay moves through 0 (one period)
            # that one can come a little more than a period later
            later = t_ck[(t_ck >= near[0]) & (t_ck < near[0] + 1.5 * T_CK)]
            if len(later) == 0:
                raise pi_phase.PhaseError(f"code {k}, period {j}: no output crossing within 1.5 periods")
            d[k, j] = (later[0] - near[0]) / T_CK * 360.0
    settled = d[:, SETTLED[0]]
    settled = settled + np.mean(pi_phase.wrap180(d[:, SETTLED] - settled[:, None]), axis=1)
    return pi_phase.wrap180(d - settled[:, None])


def main():
    c = spice_run.corner()
    table = pi_phase.read_table(os.path.join(pi_phase.ROOT, "tables", "pi_codes.hex"))
    r = pi_phase.run_codes(c["dir"], range(64), c, first=T_SETTLED)
    err = period_errors(os.path.join(c["dir"], "pi_phase.txt"), 64)
    for k in range(64):
        print(f"# code {k:2d}: error by period after the change (deg): " +
              " ".join(f"{e:+.3f}" for e in err[k]))

    def window(k, first):
        j0 = int(round(first / T_CK))
        return abs(float(np.mean(err[k, j0:j0 + pi_phase.N_MEAS])))

    for j0 in STARTS:
        e = [window(k, j0 * T_CK) for k in range(64)]
        tag = f"s{j0 * 0.2:.1f}".replace(".", "p")
        print(f"settle_deg_{tag} = {max(e):.4f}")
        print(f"settle_code_{tag} = {int(np.argmax(e))}")
    # bench pi's own windows (its code order 0..63)
    seg = pi_phase.segments(range(64), table)
    step = [k for k in range(64) if abs(seg[k][1] - seg[k][0] - pi_phase.FIRST_STEP) < 1e-15]
    slow = [k for k in range(64) if k not in step]
    print("# bench pi measures from FIRST_SLOW at codes " + " ".join(str(k) for k in slow))
    print(f"settle_deg_step = {max(window(k, pi_phase.FIRST_STEP) for k in step):.4f}")
    print(f"settle_deg_slow = {max(window(k, pi_phase.FIRST_SLOW) for k in slow):.4f}")
    phase = [r[k]["delay_ck"] / T_CK * 360.0 for k in range(64)]
    f = pi_phase.figures(np.mod(phase, 360.0))
    print(f"inl_abs_deg_settled = {f['inl_abs_deg']:.4f}")
    print(f"min_step_deg_settled = {f['min_step_deg']:.4f}")
    print(f"max_step_deg_settled = {f['max_step_deg']:.4f}")
    print(f"# ngspice run: {spice_run.thread_cpu():.1f} s of CPU (user and system)")


if __name__ == "__main__":
    try:
        main()
    except (pi_phase.PhaseError, spice_run.SimError, ValueError) as e:
        sys.exit(f"pi_tb_settle: {e}")
