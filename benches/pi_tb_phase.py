#!/usr/bin/env python3
"""pi_tb_phase: the phase interpolator's phase over all 64 codes of tables/pi_codes.hex (bench `pi`).

Shows: for each code, pi + pidac + bias (iref = 100 uA) with the PI output loaded by one ckbuf, the
ckbuf loaded as by 8 slicers; I and Q bench sines at 5 GHz, 150 mV per side about 1.7 V, each side
through 50 ohm (sine edges: 10-90 % of a half period is 59 ps), Q lagging I by 90 deg. The phase of
a code is the mean delay (over the 3 periods whose I crossings come 0.4, 0.6 and 0.8 ns after the code bits
change, or 1.4, 1.6 and 1.8 ns after a change other than a step to the next code with the same sign bits and
no magnitude zero in either code: the first code, 1, 16, 17, 32, 33, 48 and 49; 2 periods where the last
output crossing would fall past the next change; one transient steps through the codes 0..63, each change
on a rising I crossing, 72 ns in all) from I's rising differential zero crossing at the source to the
ckbuf output's rising differential crossing, as a lag in degrees. Crossings are interpolated by a cubic
through the 3 ps steps. The windows follow bench pi_settle (benches/pi_phase.py FIRST_STEP, FIRST_SLOW).
Run: signoff sim signoff/lavrel.toml pi --corner typ   (one ngspice run: one transient through the 64 codes, one thread)
Figures:
  inl_abs_deg     largest |phase - c x 5.625 deg - offset| over the 64 codes, offset the mean deviation
  min_step_deg    smallest phase step between adjacent codes, around the circle (63 to 0 included)
  max_step_deg    largest such step
  swing_mv_min    smallest PI output swing per side (outp or outn, peak to peak) over the codes
  delay_ps_code0  code 0: I crossing to the ckbuf output crossing
  pi_delay_ps_code0  code 0: I crossing to the PI output crossing
  ivcc_ma         PI vcc current (its tails carry the pidac current), mean over codes
  ivcc_ma_max     the same, largest over codes
  ivdd_ma         pidac vdd current (dumped bits and logic), mean over codes
  vbc_max_v       largest base-collector bias (base minus collector) of the PI's signal path (core
                  pairs, cascodes, limiting buffer) over the whole run (benches/pi_phase.py LIMITS: this
                  one measure has no window)
  vbc_core_max_v  the same, the core pairs alone, over the run after the first code's settling (from its
                  window's start, 1.35 ns); vbc_sign_max_v: pidac's sign npn; vbc_tail_max_v: the tails
                  (keep-alive, buffer and follower tails), over the same span
  vce_max_v       largest VCE of any npn13G2 of pi and pidac over the same span
  tail_min_v      lowest PI tail node (tip tin tqp tqn) over the same span; pidac's header wants 0.7 V
                  or more
A last comment line gives the ngspice run's CPU seconds.
Exits non-zero if the simulation fails or any value is missing or garbled.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pi_phase  # noqa: E402
import spice_run  # noqa: E402


def main():
    c = spice_run.corner()
    r = pi_phase.run_codes(c["dir"], range(64), c)
    phase = [r[k]["delay_ck"] / pi_phase.T_CK * 360.0 for k in range(64)]
    f = pi_phase.figures(np.mod(phase, 360.0))
    for k in range(64):
        print(f"# code {k:2d}: lag {phase[k]:8.3f} deg, deviation {f['dev_deg'][k]:+7.3f} deg, "
              f"step to next {f['steps_deg'][k]:6.3f} deg, swing {1e3 * r[k]['swing_p']:.0f}/"
              f"{1e3 * r[k]['swing_n']:.0f} mV, ivcc {1e3 * r[k]['ivcc']:.3f} mA")
    swing = min(min(v["swing_p"], v["swing_n"]) for v in r.values())
    ivcc = [v["ivcc"] for v in r.values()]
    print(f"inl_abs_deg = {f['inl_abs_deg']:.4f}")
    print(f"min_step_deg = {f['min_step_deg']:.4f}")
    print(f"max_step_deg = {f['max_step_deg']:.4f}")
    print(f"swing_mv_min = {1e3 * swing:.2f}")
    print(f"delay_ps_code0 = {1e12 * r[0]['delay_ck']:.3f}")
    print(f"pi_delay_ps_code0 = {1e12 * r[0]['delay_pi']:.3f}")
    print(f"ivcc_ma = {1e3 * np.mean(ivcc):.4f}")
    print(f"ivcc_ma_max = {1e3 * np.max(ivcc):.4f}")
    print(f"ivdd_ma = {1e3 * np.mean([v['ivdd'] for v in r.values()]):.4f}")
    log = open(os.path.join(c["dir"], "pi_phase.log"), errors="replace").read()
    for name in ("vbc_max_v", "vbc_core_max_v", "vbc_sign_max_v", "vbc_tail_max_v", "vce_max_v",
                 "tail_min_v"):
        print(f"{name} = {spice_run.figure(log, name):.4f}")
    print(f"# ngspice run: {spice_run.thread_cpu():.1f} s of CPU (user and system)")


if __name__ == "__main__":
    try:
        main()
    except (pi_phase.PhaseError, spice_run.SimError, ValueError) as e:
        sys.exit(f"pi_tb_phase: {e}")
