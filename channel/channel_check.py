#!/usr/bin/env python3
"""Check of the Lavrel bench channel (channel/channel.sp): its loss, its delay, and its pulse response.

What it shows:
- SDD21 from an .ac run, 10 MHz to 20 GHz, 100 points a decade, between 50 ohm single-ended ports (a
  100 ohm differential reference): prints loss_5ghz_db and loss_2p5ghz_db (positive dB, interpolated
  on log frequency) and delay_ps (group delay from the slope of the unwrapped phase of SDD21 between
  1 and 5 GHz).
- The pulse response of a transient run (one 100 ps UI pulse from the bench transmitter's 50 ohm
  sources, 25 ps full ramps as benches/txgen.py makes them, into a 50 ohm load per side) against the
  pulse response computed from an FFT of the same circuit's transfer from an .ac run (0 to 50 GHz in
  steps of 97.65625 MHz, a 10.24 ns period; the pulse's spectrum is the exact transform of the
  trapezoid). Prints pulse_peak_error_pct (peak against peak) and pulse_rms_error_pct (rms of the
  difference over the first 3 ns after the pulse, in % of the transient's peak).
  Tolerance: the two agree within 2 % at the peak and 1 % rms. Both come from the same lumped
  netlist, so the check is of causality and of the transient's time step, not of the physics.
- Prints pulse_peak_v (the transient pulse response's peak, for 1 V of open-circuit differential
  pulse) for reference.

How to run: as the command bench `channel` of signoff/lavrel.toml:
    signoff sim signoff/lavrel.toml channel --corner typ
(it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes its decks into $SIGNOFF_DIR, runs ngspice with
one thread, and exits non-zero when a simulation fails). The channel has no corner (it is plain R, L,
C and K); the kit's corner header is included all the same.
    python3 channel/channel_check.py --plot
runs it outside signoff (in a temporary folder, with no kit header) and writes docs/channel_loss.png
(needs matplotlib).
"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.sp"
R_PORT = 50.0            # ohm: bench transmitter source and load per side
UI = 100e-12             # s, 10 GBd
TR_FULL = 25e-12         # s, full ramp of the bench transmitter (20 ps from 10 to 90 %)
T_PULSE = 100e-12        # s, ramp centre of the pulse's rising edge (pulse centre at 150 ps)
DF = 97.65625e6          # Hz, FFT grid: a period of 10.24 ns, long against the channel's response
NF = 512                 # points of the FFT grid: to 50 GHz, past the pulse spectrum's second null
T_STOP = 4e-9            # s, transient length
T_STEP = 0.25e-12        # s, transient step: below 1/10 of a section's 3.25 ps delay
T_CMP = 3e-9             # s, comparison window after the pulse
PEAK_TOL_PCT = 2.0       # stated tolerance (see the docstring); printed nowhere, judged by no one here
RMS_TOL_PCT = 1.0

SOURCE_LOAD = f"""
* bench transmitter: 50 ohm per side; load: 50 ohm per side (100 ohm differential reference)
rsrc_p sp chinp {R_PORT}
rsrc_n sn chinn {R_PORT}
xchan chinp chinn choutp choutn 0 channel
rload_p choutp 0 {R_PORT}
rload_n choutn 0 {R_PORT}
"""


def spiceinit(folder):
    """A local .spiceinit: one thread, the kit's OSDI models (the header may use them)."""
    pdk = os.environ.get("PDK_ROOT", "")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if (osdi / name).exists():
            lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def includes(header, netlist):
    out = ""
    if header:
        out += f".include {header}\n"
    if netlist:
        out += f".include {netlist}\n"
    return out + f".include {CHANNEL}\n"


def run(folder, name, text, outputs):
    """Run one deck; its output files are removed first, so that no old result is read."""
    deck = folder / name
    deck.write_text(text)
    for out in outputs:
        (folder / out).unlink(missing_ok=True)
    res = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(res.stdout + res.stderr)
    if res.returncode != 0 or "simulation(s) aborted" in res.stdout + res.stderr:
        sys.stderr.write(res.stdout[-3000:] + res.stderr[-3000:])
        raise SystemExit(f"ngspice failed on {name}")


def read_cols(path, ncols, rows=2):
    if not path.exists():
        raise SystemExit(f"{path.name} missing: a simulation failed")
    data = np.atleast_2d(np.loadtxt(path))
    if data.ndim != 2 or data.shape[1] < ncols or data.shape[0] < rows:
        raise SystemExit(f"{path}: unexpected data shape {data.shape}")
    return data


def pulse_from_ac(f, h, df, t_step, t_centre, width=UI, ramp=TR_FULL):
    """Pulse response (t, v) of a transfer h sampled at f = 0, df, 2 df, ... (one-sided).

    The input is a trapezoid of 1 V: `width` between its ramp centres, linear ramps of `ramp`,
    centred at t_centre; its spectrum is exact (width sinc(f width) sinc(f ramp)). The inverse FFT is
    zero-padded to the step t_step and periodic in 1/df."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 4:
        raise ValueError("pulse_from_ac: f and h must be equal 1-D arrays of 4 points or more")
    if f[0] != 0.0 or not np.allclose(np.diff(f), df, rtol=1e-6, atol=0.0):
        raise ValueError("pulse_from_ac: f must run from 0 in steps of df")
    if not (np.all(np.isfinite(h.real)) and np.all(np.isfinite(h.imag))):
        raise ValueError("pulse_from_ac: h holds a non-finite value")
    pulse = width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-2j * np.pi * f * t_centre)
    nfft = int(round(1.0 / (df * t_step)))
    if nfft < 2 * len(f):
        raise ValueError("pulse_from_ac: t_step too long for the frequency span")
    v = np.fft.irfft(h * pulse, n=nfft) * nfft * df
    return np.arange(nfft) * t_step, v


def source_commit():
    """Short hash of the checked-out commit (the run that makes the plot), 'unknown' outside git."""
    import subprocess
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main():
    plot = "--plot" in sys.argv[1:]
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    sdir = os.environ.get("SIGNOFF_DIR")
    if sdir:
        if not (header and netlist and Path(header).exists() and Path(netlist).exists()):
            raise SystemExit("SIGNOFF_HEADER or SIGNOFF_NETLIST missing")
        folder = Path(sdir)
    elif plot:
        folder = Path(tempfile.mkdtemp(prefix="channel_check_"))
        header = netlist = None
    else:
        raise SystemExit("run under signoff (SIGNOFF_DIR unset), or with --plot")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    # 1. SDD21 sweeps: log for the figures, linear for the FFT, 1 Hz for the DC value.
    run(folder, "channel_ac.sp", f"""* channel: SDD21 and the linear grid for the FFT
{includes(header, netlist)}
vsrc_p sp 0 dc 0 ac 0.5
vsrc_n sn 0 dc 0 ac -0.5
{SOURCE_LOAD}
.control
ac dec 100 10meg 20g
let hr = real(v(choutp) - v(choutn))
let hi = imag(v(choutp) - v(choutn))
wrdata ch_dec.txt hr hi
ac lin {NF} {DF} {NF * DF}
let hr = real(v(choutp) - v(choutn))
let hi = imag(v(choutp) - v(choutn))
wrdata ch_lin.txt hr hi
ac lin 1 1 1
let hr = real(v(choutp) - v(choutn))
let hi = imag(v(choutp) - v(choutn))
wrdata ch_dc.txt hr hi
.endc
.end
""", ["ch_dec.txt", "ch_lin.txt", "ch_dc.txt"])
    # 2. transient pulse response: one UI pulse of 1 V open-circuit differential
    t1a, t1b = T_PULSE - TR_FULL / 2, T_PULSE + TR_FULL / 2
    t2a, t2b = T_PULSE + UI - TR_FULL / 2, T_PULSE + UI + TR_FULL / 2
    pwl_p = f"pwl(0 0 {t1a:.4e} 0 {t1b:.4e} 0.5 {t2a:.4e} 0.5 {t2b:.4e} 0)"
    pwl_n = f"pwl(0 0 {t1a:.4e} 0 {t1b:.4e} -0.5 {t2a:.4e} -0.5 {t2b:.4e} 0)"
    run(folder, "channel_tran.sp", f"""* channel: pulse response of one 100 ps UI pulse
{includes(header, netlist)}
vsrc_p sp 0 {pwl_p}
vsrc_n sn 0 {pwl_n}
{SOURCE_LOAD}
.control
tran {T_STEP} {T_STOP} 0 {T_STEP}
let vd = v(choutp) - v(choutn)
wrdata ch_tran.txt vd
.endc
.end
""", ["ch_tran.txt"])

    dec = read_cols(folder / "ch_dec.txt", 4)
    f = dec[:, 0]
    h = dec[:, 1] + 1j * dec[:, 3]
    sdd21 = 2.0 * h                      # matched 50 ohm ports: S21 = 2 V2 / Vs
    loss_db = -20 * np.log10(np.abs(sdd21))
    lf = np.log10(f)
    loss5 = float(np.interp(np.log10(5e9), lf, loss_db))
    loss25 = float(np.interp(np.log10(2.5e9), lf, loss_db))
    ph = np.unwrap(np.angle(sdd21))
    p1, p5 = np.interp(1e9, f, ph), np.interp(5e9, f, ph)
    delay_ps = float(-(p5 - p1) / (2 * np.pi * 4e9) * 1e12)

    lin = read_cols(folder / "ch_lin.txt", 4)
    h0 = read_cols(folder / "ch_dc.txt", 4, rows=1)[0, 1]
    if lin.shape[0] != NF:
        raise SystemExit(f"linear sweep has {lin.shape[0]} points, expected {NF}")
    fl = np.concatenate([[0.0], lin[:, 0]])
    hl = np.concatenate([[h0], lin[:, 1] + 1j * lin[:, 3]])
    tc = T_PULSE + UI / 2
    t_fft, v_fft = pulse_from_ac(fl, hl, DF, T_STEP, tc)

    tr = read_cols(folder / "ch_tran.txt", 2)
    t_tr, v_tr = tr[:, 0], tr[:, 1]
    if t_tr[-1] < T_STOP * 0.99:
        raise SystemExit("transient stopped early")
    m = t_fft <= min(T_CMP + tc, t_tr[-1])
    v_tr_i = np.interp(t_fft[m], t_tr, v_tr)
    peak_tr = float(np.max(np.abs(v_tr_i)))
    peak_fft = float(np.max(np.abs(v_fft[m])))
    peak_err = abs(peak_fft - peak_tr) / peak_tr * 100
    rms_err = float(np.sqrt(np.mean((v_fft[m] - v_tr_i) ** 2))) / peak_tr * 100

    print(f"loss_5ghz_db = {loss5:.4f}")
    print(f"loss_2p5ghz_db = {loss25:.4f}")
    print(f"delay_ps = {delay_ps:.2f}")
    print(f"pulse_peak_v = {peak_tr:.5f}")
    print(f"pulse_peak_error_pct = {peak_err:.4f}")
    print(f"pulse_rms_error_pct = {rms_err:.4f}")

    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
        ax.semilogx(f / 1e9, -loss_db, lw=1.5)
        ax.axvline(5.0, color="tab:red", ls="--", lw=1)
        ax.plot([5.0], [-loss5], "o", color="tab:red")
        ax.annotate(f"{-loss5:.2f} dB at 5 GHz", (5.0, -loss5), textcoords="offset points",
                    xytext=(-110, -14), fontsize=8)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("SDD21 (dB)")
        ax.set_title("Lavrel bench channel, SDD21 (100 ohm differential)\nchannel_check.py --plot on "
                     f"commit {source_commit()}", fontsize=9)
        ax.grid(True, which="both", lw=0.3)
        fig.tight_layout()
        out = ROOT / "docs" / "channel_loss.png"
        fig.savefig(out)
        print(f"wrote {out.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
