"""Mode detection on synthetic waveforms with known answers (no simulator needed)."""
import numpy as np
import pytest

from dervish.benches.measure import analyse_run

VDD = 1.8


def ring_waves(n, k, f=2e9, tstop=10e-9, dt=1e-12, skew=None, duty=0.5, settle=0.0):
    """ph_i = square-ish wave leading ph_(i-1) by 360 k / N (the model's convention)."""
    t = np.arange(0, tstop, dt)
    v = np.empty((len(t), n))
    for i in range(n):
        ph = 2 * np.pi * k * i / n + (0 if skew is None else skew[i])
        s = np.sin(2 * np.pi * f * t + ph) + np.cos(np.pi * duty) * 0 + (np.sin(np.pi * (duty - 0.5)))
        v[:, i] = VDD / 2 * (1 + np.tanh(4 * s))
    idd = -1e-3 * np.ones_like(t)
    return t, v, idd


@pytest.mark.parametrize("n,k", [(5, 2), (8, 3), (4, 1), (8, 2), (5, 1)])
def test_mode_from_crossing_order(n, k):
    t, v, idd = ring_waves(n, k)
    r = analyse_run(t, v, idd, VDD)
    assert r.status == "oscillating" and r.mode == k
    assert r.freq_hz == pytest.approx(2e9, rel=1e-3)
    from math import gcd
    assert r.phases == n // gcd(k, n)
    assert max(abs(e) for e in r.step_err_deg) < 0.5
    assert r.idd_a == pytest.approx(1e-3, rel=1e-6)


def test_octal_mode3_edge_order_and_spacing():
    t, v, idd = ring_waves(8, 3)
    r = analyse_run(t, v, idd, VDD)
    assert r.edge_order == [0, 5, 2, 7, 4, 1, 6, 3]
    assert all(abs(s - 45) < 0.5 for s in r.spacing_deg)


def test_four_phase_counts_four_phases():
    t, v, idd = ring_waves(8, 2)
    r = analyse_run(t, v, idd, VDD)
    assert r.mode == 2 and r.phases == 4 and len(r.spacing_deg) == 4


def test_skewed_phase_is_measured_not_rounded():
    skew = np.zeros(8)
    skew[3] = np.deg2rad(4.0)          # ph3 leads by 4 degrees more than nominal
    t, v, idd = ring_waves(8, 3, skew=skew)
    r = analyse_run(t, v, idd, VDD)
    assert r.mode == 3
    assert r.step_err_deg[3] == pytest.approx(4.0, abs=0.3)
    assert r.step_err_deg[4] == pytest.approx(-4.0, abs=0.3)


def test_latch_detected():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.tile([0.02, 1.78, 0.02, 1.78], (len(t), 1))
    r = analyse_run(t, v, None, VDD)
    assert r.status == "latched" and r.latched and r.mode == 0


def test_irregular_when_order_is_not_uniform():
    skew = np.deg2rad(np.array([0, 0, 40, 0, 0, 0, 0, 0.0]))
    t, v, idd = ring_waves(8, 3, skew=skew)
    r = analyse_run(t, v, idd, VDD)
    assert r.status == "irregular" and r.mode == 0


def test_unsettled_when_period_drifts():
    t = np.arange(0, 10e-9, 1e-12)
    f = 1e9 * (1 + 0.05 * t / 10e-9)            # chirp: the period never settles
    phase = 2 * np.pi * np.cumsum(f) * 1e-12
    v = np.stack([VDD / 2 * (1 + np.tanh(4 * np.sin(phase + 2 * np.pi * 3 * i / 8))) for i in range(8)], axis=1)
    r = analyse_run(t, v, None, VDD)
    assert r.status == "irregular"


def test_duty_measured():
    t, v, idd = ring_waves(5, 2, duty=0.6)
    r = analyse_run(t, v, idd, VDD)
    assert all(abs(d - 0.6) < 0.01 for d in r.duty)


def test_spiceinit_pins_one_openmp_thread(tmp_path):
    """Every deck's .spiceinit is the kit's spinit plus `set num_threads=1`: ngspice's default of two
    busy-waiting OpenMP threads made 2 parallel jobs on 2 cores 3.4x slower (measured)."""
    from dervish.benches.runner import SPINIT, write_spiceinit
    write_spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert text.startswith(SPINIT.read_text())
    assert text.rstrip().splitlines()[-1] == "set num_threads=1"


def test_still_settling_extends_drifting_and_unsettled_runs_only():
    from dervish.benches.tran import still_settling
    assert still_settling({"status": "irregular", "notes": ["phase order drifts by 2.5 deg across the window"]})
    assert still_settling({"status": "irregular", "notes": ["period not settled (3.1 % between halves)"]})
    assert not still_settling({"status": "irregular", "notes": ["non-uniform steps [45.0, 90.0]"]})
    assert not still_settling({"status": "oscillating", "notes": ["phase order drifts by 2.5 deg across the window"]})


def test_symmetric_equilibrium_is_told_from_a_latch_and_extended():
    """Planted: all nodes flat and equal (the symmetric equilibrium) vs an alternating rail pattern."""
    import numpy as np
    from dervish.benches.measure import SYMMETRIC_EQ, analyse_run
    from dervish.benches.tran import still_settling
    t = np.linspace(0, 12e-9, 2001)
    eq = analyse_run(t, np.full((t.size, 8), 0.697), None, 1.62).to_json()
    latch = analyse_run(t, np.tile([1.6, 0.02], (t.size, 4)), None, 1.62).to_json()
    assert eq["status"] == latch["status"] == "latched"
    assert any(SYMMETRIC_EQ in n for n in eq["notes"]) and still_settling(eq)
    assert not any(SYMMETRIC_EQ in n for n in latch["notes"]) and not still_settling(latch)


def test_symmetric_equilibrium_behind_an_output_buffer_is_read_on_the_ring_nodes():
    """Behind the buffer the ports sit near the rails (each inverter amplifies the tiny differences)
    while the ring nodes sit equal at the switching point: the ring nodes decide. Planted: the same
    ports with ring nodes that show a static latch pattern are not extended."""
    import numpy as np
    from dervish.benches.measure import SYMMETRIC_EQ, analyse_run
    from dervish.benches.tran import still_settling
    t = np.linspace(0, 12e-9, 2001)
    ports = np.tile([0.04, 0.1, 0.0, 0.08, 0.01, 0.0, 0.1, 0.0], (t.size, 1))
    eq = analyse_run(t, ports, None, 1.62, v_ring=np.full((t.size, 8), 0.70)).to_json()
    latch = analyse_run(t, ports, None, 1.62, v_ring=np.tile([1.6, 0.02], (t.size, 4))).to_json()
    blind = analyse_run(t, ports, None, 1.62).to_json()
    assert eq["status"] == latch["status"] == blind["status"] == "latched"
    assert any(SYMMETRIC_EQ in n for n in eq["notes"]) and still_settling(eq)
    assert not still_settling(latch) and not still_settling(blind)


def test_abort_only_forgiven_on_the_last_time_point():
    """ngspice 45 can report 'Timestep too small' at time = tstop after writing the whole run; anywhere
    earlier it is an abort (planted: the same message 12 ns into a 24 ns run)."""
    from dervish.benches.runner import _aborted_at_stop
    deck = "* x\n.control\ntran 2p 24n\n.endc\n"
    msg = ('doAnalyses: TRAN:  Timestep too small; time = {t}, timestep = 2.5e-24: trouble with node "x"\n'
           "tran simulation(s) aborted\n")
    assert _aborted_at_stop(msg.format(t="2.4e-08"), deck)
    assert not _aborted_at_stop(msg.format(t="1.2e-08"), deck)
    assert not _aborted_at_stop(msg.format(t="2.4e-08") * 2, deck)
    assert not _aborted_at_stop("tran simulation(s) aborted\n", deck)


def test_a_slow_oscillation_is_not_called_a_latch():
    """Fewer than 3 rising edges in the last half but still crossing in the last fifth: not settled (the
    start-up bench runs it again longer), never a latch; a static pattern is a latch."""
    from dervish.benches.measure import UNSETTLED
    t = np.arange(0, 6e-9, 2e-12)
    slow = np.stack([VDD / 2 * (1 + np.sign(np.sin(2 * np.pi * t / 2.2e-9 - 0.5 * i))) for i in range(8)], axis=1)
    r = analyse_run(t, slow, None, VDD)
    assert r.status == "irregular" and not r.latched and any(UNSETTLED in n for n in r.notes), r.notes
    static = np.tile([0.0, VDD] * 4, (len(t), 1))
    assert analyse_run(t, static, None, VDD).status == "latched"
