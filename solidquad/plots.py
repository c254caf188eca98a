"""Small PNG plots for the design notes and the datasheet."""

import textwrap

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from solidquad import loop_model

SIZE = (8, 5)
DPI = 100


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def tuning_curves(bands, vctrl, ghz, path, title=None):
    """Frequency against vctrl, one curve a band; ghz has one row a band."""
    ghz = np.atleast_2d(np.asarray(ghz, dtype=float))
    if ghz.shape != (len(bands), len(vctrl)):
        raise ValueError(f"ghz is {ghz.shape}, expected {len(bands)} bands by {len(vctrl)} points")
    figure, axis = plt.subplots(figsize=SIZE)
    for band, row in zip(bands, ghz):
        axis.plot(vctrl, row, marker=".", linewidth=1, label=f"band {band}")
    axis.axhspan(2.3, 2.7, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.grid(True, alpha=0.4)
    if len(bands) <= 12:
        axis.legend(fontsize="small", ncol=2)
    if title:
        axis.set_title(title, fontsize="medium")
    return _save(figure, path)


def lock_transient(t, vctrl, ref_to_fb, model, path):
    """vctrl over the run, and the per-cycle ref-to-fb error against the model.

    ref_to_fb is a pair of reference edge times and errors (s). model holds
    the modelled errors from the first of those edges on, one a cycle.
    """
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(np.asarray(t) * 1e6, vctrl, linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(True, alpha=0.4)

    times, errors = (np.asarray(values, dtype=float) for values in ref_to_fb)
    model = np.asarray(model, dtype=float)
    if times.shape != errors.shape or model.size > times.size:
        raise ValueError("ref_to_fb needs one time per error, and the model no more cycles than that")
    bottom.plot(times * 1e6, errors * 1e12, "o", markersize=3, label="transistors")
    bottom.plot(times[: model.size] * 1e6, model * 1e12, "-", linewidth=1, label="model")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.grid(True, alpha=0.4)
    bottom.legend(fontsize="small")
    return _save(figure, path)


def loop_response(Icp, Kvco, R, C1, C2, N, path, f=None):
    """Bode plot of the open and closed loop, with crossover and margin marked."""
    figures = loop_model.bandwidth_peaking(Icp, Kvco, R, C1, C2, N)
    if f is None:
        f = np.logspace(4, 9, 500)
    L = loop_model.open_loop(f, Icp, Kvco, R, C1, C2, N)
    H = L / (1 + L)

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    magnitude.semilogx(f, 20 * np.log10(np.abs(L)), label="open loop")
    magnitude.semilogx(f, 20 * np.log10(np.abs(H)), label="closed loop")
    magnitude.axvline(figures.unity_gain_hz, color="0.5", linestyle=":")
    magnitude.axvline(figures.bandwidth_hz, color="0.5", linestyle="--")
    magnitude.set_ylim(-60, 80)
    magnitude.set_ylabel("gain (dB)")
    magnitude.grid(True, which="both", alpha=0.4)
    magnitude.legend(fontsize="small")
    magnitude.set_title(
        f"fc {figures.unity_gain_hz / 1e6:.2f} MHz, margin {figures.phase_margin_deg:.1f} deg, "
        f"bandwidth {figures.bandwidth_hz / 1e6:.2f} MHz, peaking {figures.peaking_db:.2f} dB",
        fontsize="medium",
    )

    phase.semilogx(f, np.degrees(np.angle(L)))
    phase.axvline(figures.unity_gain_hz, color="0.5", linestyle=":")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("open-loop phase (deg)")
    phase.grid(True, which="both", alpha=0.4)
    return _save(figure, path)


def phase_noise(offsets, spectra, jitters, path, title=""):
    """L(f) of each source at the output after the loop, and their sum, with each source's jitter in the legend.

    spectra holds single-sided phase spectra (rad^2/Hz) by source name, jitters the same names in ps.
    """
    offsets = np.asarray(offsets, dtype=float)
    if not spectra or set(spectra) != set(jitters):
        raise ValueError("one jitter figure is needed for each spectrum")
    total = np.zeros_like(offsets)
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, psd in spectra.items():
        psd = np.asarray(psd, dtype=float)
        if psd.shape != offsets.shape or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
            raise ValueError(f"the {name} spectrum is not one positive value an offset")
        total += psd
        axis.semilogx(offsets, 10 * np.log10(psd / 2), linewidth=1, label=f"{name} {jitters[name]:.2f} ps")
    axis.semilogx(offsets, 10 * np.log10(total / 2), color="k", linewidth=1.6, label="total")
    axis.set_xlabel("offset from 2.5 GHz (Hz)")
    axis.set_ylabel("estimated L(f) (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.4)
    axis.legend(fontsize="small", ncol=2)
    if title:
        axis.set_title(textwrap.fill(title, 80), fontsize="small")
    return _save(figure, path)
