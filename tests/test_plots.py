import numpy as np

from solidquad import loop_model, plots

PLANNED = dict(Icp=50e-6, Kvco=150e6, R=34e3, C1=28e-12, C2=0.7e-12, N=16)


def test_plots_are_written(tmp_path):
    vctrl = np.linspace(1.0, 1.8, 9)
    ghz = np.array([[2.40 + 0.15 * (v - 1.4) + 0.05 * band for v in vctrl] for band in range(3)])
    assert plots.tuning_curves([26, 27, 28], vctrl, ghz, tmp_path / "tuning.png").stat().st_size > 1000

    model = loop_model.phase_step(**PLANNED, f_ref=156.25e6, step_s=0.4e-9, cycles=100)
    edges = np.arange(100) / 156.25e6
    t = np.linspace(0, 0.64e-6, 500)
    plots.lock_transient(t, 1.4 + 0.05 * np.exp(-t / 0.2e-6), (edges, model), model, tmp_path / "lock.png")
    plots.loop_response(**PLANNED, path=tmp_path / "loop.png")
    for name in ("lock.png", "loop.png"):
        assert (tmp_path / name).stat().st_size > 1000
