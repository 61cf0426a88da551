#!/usr/bin/env python3
"""frontend_longrun: the CTLE's npn13G2 under long runs of equal outer symbols, through the channel and term.

What it shows: the largest collector-emitter voltage and the largest forward base-collector bias of each
npn13G2 of the CTLE (the input pair xqin_p / xqin_n, the tails xqtail_p / xqtail_n) when the bench
transmitter sends long runs of one outer level. A PRBS7 window (benches/frontend_tb_eye.py) never holds
an outer level long enough for the pads to reach the channel's DC level (800 mVppd less the channel's
DC loss, +-0.36 to +-0.40 V differential at the pads over the corners) nor for the input pair's self-heating to settle
(npn13G2 rth cth about 5 ns at Nx=2); the stress set's runs of 512 equal symbols do both.
Stimulus (from symbol 0 at the transmitter): LEAD PRBS7 symbols (the first of benches/txgen.py), then
RUN symbols at +3, RUN at -3 and RUN at +3: each outer level held after a long run of the other (the
transitions +3 to -3 and -3 to +3), and each input device at its collector's high and its base's low.
Boosts: all four by default (--boosts 2,3 runs the lane's boost, budget/budget.py's rule, and the
largest); the settled level of a run is the DC gain's, the same at every boost, and the boost sets the
overshoot after each transition (on 094c090 that overshoot stays under the settled values at every
corner, so all four boosts print the same largest values).
Prints, over each run after LEAD symbols (the start-up left out), for each boost b:
    vce_in_max_v_b<b>, vbc_in_max_v_b<b>       input pair: largest VCE, largest base-collector bias
    vce_tail_max_v_b<b>, vbc_tail_max_v_b<b>   tails: the same
    vpad_max_v_b<b>                            the largest differential pad voltage (the level reached)
and over the boosts run: vce_in_max_v, vbc_in_max_v, vce_tail_max_v, vbc_tail_max_v (limits of the
kit's card and the specification: VCE 1.6 V, forward VBC 0.4 V), with a text line naming the device,
the boost and the time of each largest value. A negative VBC is reverse bias.
Deck: benches/frontend_tb_eye.py's (bench transmitter, 100 nF coupling, channel/channel.sp, term, ctle,
the nine slicers' inputs with their clocks held static at the slicer clock level, spice/bias.sp from 100 uA), its transient
step and its fallback largest steps on "timestep too small" (printed as tran_tmax_ps_b<b>).
How to run: signoff sim signoff/lavrel.toml frontend_longrun --corner fast
(a command bench: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, runs ngspice
with one thread, one run at a time, and exits non-zero when a simulation fails). Cost: about 81 ns
simulated a boost (808 symbols), some 3 CPU minutes a boost.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frontend_tb_eye as fe    # noqa: E402
import spice_run as sr          # noqa: E402
import txgen                    # noqa: E402

UI = txgen.UI
LEAD = 32                       # PRBS7 symbols before the runs (the channel's and CTLE's settling)
RUN = 256                       # symbols in each run of one outer level: 25.6 ns, five times the input
#                                 pair's thermal time constant (at 128 the VCE still rose 2 mV in the last 47 UI)
BOOSTS = (0, 1, 2, 3)
# columns of wrdata: time, then these, in this order
NODES = ("padp", "padn", "outp", "outn", "xctle.emit_p", "xctle.emit_n", "vbt",
         "xctle.etail_p", "xctle.etail_n")


def levels():
    """LEAD PRBS7 levels, then +3, -3 and +3 runs of RUN symbols."""
    lead, _ = txgen.pam4_symbols(LEAD)
    return lead + [3] * RUN + [-3] * RUN + [3] * RUN


def devices(w):
    """{device: (vce, vbc)} arrays of the CTLE's npn13G2 from the wrdata columns (c, b, e per device)."""
    v = {n: w[:, 1 + k] for k, n in enumerate(NODES)}    # wrdata: one time column (wr_singlescale)
    dev = {"xctle.xqin_p": ("outn", "padp", "xctle.emit_p"),
           "xctle.xqin_n": ("outp", "padn", "xctle.emit_n"),
           "xctle.xqtail_p": ("xctle.emit_p", "vbt", "xctle.etail_p"),
           "xctle.xqtail_n": ("xctle.emit_n", "vbt", "xctle.etail_n")}
    return {d: (v[c] - v[e], v[b] - v[c]) for d, (c, b, e) in dev.items()}, v["padp"] - v["padn"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--boosts", default=",".join(str(b) for b in BOOSTS))
    args = ap.parse_args()
    boosts = [int(b) for b in args.boosts.split(",")]
    c = sr.corner()
    folder = c["dir"]
    lv = levels()
    tstop = fe.T_FIRST + (len(lv) + 2) * UI
    probes = " ".join(f"v({n})" for n in NODES)
    worst = {}          # figure: (value, device, boost, time)
    for boost in boosts:
        for i, tmax in enumerate(fe.T_MAX):
            try:
                sr.run(folder, f"longrun_b{boost}", fe.deck(c, lv, boost, tstop, tmax, probes=probes,
                                                             tag="lr"))
                break
            except sr.SimError as err:
                if "timestep too small" not in str(err).lower() or i == len(fe.T_MAX) - 1:
                    raise
        print(f"tran_tmax_ps_b{boost} = {tmax * 1e12:.2f}")
        w = sr.read_wrdata(os.path.join(folder, f"lr_b{boost}.txt"), len(NODES))
        t = w[:, 0]
        m = t >= fe.T_FIRST + LEAD * UI
        dev, vpad = devices(w)
        print(f"vpad_max_v_b{boost} = {abs(vpad[m]).max():.4f}")
        for kind, names in (("in", ("xctle.xqin_p", "xctle.xqin_n")),
                            ("tail", ("xctle.xqtail_p", "xctle.xqtail_n"))):
            for q, label in ((0, "vce"), (1, "vbc")):
                best = max(((dev[d][q][m].max(), d, t[m][dev[d][q][m].argmax()]) for d in names))
                fig = f"{label}_{kind}_max_v"
                print(f"{fig}_b{boost} = {best[0]:.4f}")
                if fig not in worst or best[0] > worst[fig][0]:
                    worst[fig] = (best[0], best[1], boost, best[2])
    for fig in ("vce_in_max_v", "vbc_in_max_v", "vce_tail_max_v", "vbc_tail_max_v"):
        val, d, b, tt = worst[fig]
        print(f"{fig} = {val:.4f}")
        print(f"  {fig}: {d} at boost {b}, {(tt - fe.T_FIRST) / UI:.1f} UI after symbol 0")


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, ValueError) as err:
        sys.stderr.write(f"frontend_longrun: {err}\n")
        sys.exit(1)
