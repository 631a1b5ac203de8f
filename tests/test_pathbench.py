"""The whole-timed-path bench's stimulus and measurement, on waveforms made here (no ngspice)."""
import numpy as np
import pytest

from settle_time import design, flow, kit, netlist, pathbench as pb, sta

PS = 1e-12


def chain(cells=("sg13g2_dfrbp_1", "sg13g2_dfrbp_1"), receiver="sg13g2_dfrbp_1"):
    d = design.design(list(cells), receiver)
    corner = kit.corner("tt")
    nets = {c: str(netlist.write(c).resolve()) for c in d.cells()}
    th = flow.thresholds(corner)
    return pb.Chain(d, corner, "header.sp", nets, 5e-9, 2.5e-9, 18.6 * PS, 18.6 * PS, 5e-15,
                    th["in_th"], th["out_th"], th["slew_lo"], th["slew_hi"])


def pwl(text):
    v = [float(x) for x in text.split()]
    return np.array(v[0::2]), np.array(v[1::2])


def waves(ch, arrivals, extra=None):
    """CLK from the deck's own source; each q_k a 20 ps ramp through 50% at its arrival."""
    t = np.linspace(0, ch.tstop, 400001)
    tc, vc = pwl(ch.clk_pwl())
    b = {"time": t, "v(clk)": np.interp(t, tc, vc)}
    vdd = ch.corner.vdd
    for k in range(1, len(ch.design.chain) + 1):
        pts = [(0.0, 0.0)]
        for direction in ("rise", "fall"):
            j = ch.q_edge(k, direction)
            mid = ch.edge(j) + ch.rc / 2 + arrivals[(k, direction)]
            lo, hi = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
            pts += [(mid - 10 * PS, lo), (mid + 10 * PS, hi)]
        pts += (extra or {}).get(k, [])
        pts.sort()
        b[f"v(q{k})"] = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    return b


ARRIVALS = {(1, "rise"): 198 * PS, (1, "fall"): 175 * PS, (2, "rise"): 165 * PS,
            (2, "fall"): 160 * PS}


def test_edges_of_each_stage():
    ch = chain()
    assert ch.flops == 3
    assert [ch.q_edge(k, e) for k in (1, 2) for e in ("rise", "fall")] == [3, 6, 4, 7]
    assert chain(receiver=None).flops == 2


def test_data_moves_in_the_low_phase_before_its_edge():
    ch = chain()
    t, v = pwl(ch.d_pwl())
    up = t[np.argmax(v > 0)]                      # start of the rising ramp
    down = t[np.nonzero(v[:-1] > v[1:])[0][0]]    # start of the falling ramp
    for start, j in ((up, ch.flops), (down, 2 * ch.flops)):
        fall = ch.edge(j - 1) + ch.high + ch.rc    # the clock is low from here
        assert fall + 1e-9 < start and start + ch.rd < ch.edge(j) - 1e-9


def test_measure_gives_the_arrivals():
    ch = chain()
    got = pb.measure(ch, waves(ch, ARRIVALS))
    assert set(got) == set(ARRIVALS)
    for key, value in ARRIVALS.items():
        assert got[key] == pytest.approx(value, abs=0.05 * PS)


def test_a_second_crossing_fails():
    ch = chain()
    j = ch.q_edge(2, "rise") + 1
    glitch = [(ch.edge(j) + 1e-9, 1.2), (ch.edge(j) + 1.1e-9, 0.0), (ch.edge(j) + 1.2e-9, 1.2)]
    with pytest.raises(pb.PathBenchError, match="q2 crosses 2 times"):
        pb.measure(ch, waves(ch, ARRIVALS, {2: glitch}))


def test_a_late_q_fails():
    ch = chain()
    late = dict(ARRIVALS)
    late[(1, "fall")] = 2.6e-9                  # after the clock has fallen
    with pytest.raises(pb.PathBenchError, match="outside clock edge 6"):
        pb.measure(ch, waves(ch, late))


def test_a_missing_vector_fails():
    ch = chain()
    b = waves(ch, ARRIVALS)
    del b["v(q2)"]
    with pytest.raises(pb.PathBenchError, match=r"v\(q2\) missing"):
        pb.measure(ch, b)


def test_deck_instances():
    text = chain().deck()
    # Q Q_N CLK D RESET_B VDD VSS; RESET_B tied to vdd, Q_N open
    assert "xs1 q1 q1_q_n clk d vdd vdd vss sg13g2_dfrbp_1\n" in text
    assert "xs2 q2 q2_q_n clk q1 vdd vdd vss sg13g2_dfrbp_1\n" in text
    assert "xrx qrx qrx_q_n clk q2 vdd vdd vss sg13g2_dfrbp_1\n" in text
    assert "cload_q1 q1 0 5" in text and "cload_q2 q2 0 5" in text
    mixed = chain(("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2")).deck()
    assert "xs2 q2 clk q1 vdd vdd vss sg13g2_dfrbpq_2\n" in mixed


def test_error_by_hand_and_point_sets():
    timed = {k: sta.StagePath(k[0], k[1], "s2/D", 0.19e-9, 4e-9) for k in ARRIVALS}
    sim = {k: 0.2e-9 for k in ARRIVALS}
    sim[(2, "fall")] = 0.19e-9
    errors = pb.compare(sim, timed)
    assert errors[(1, "rise")] == pytest.approx(5.0)
    assert errors[(2, "fall")] == 0.0
    with pytest.raises(pb.PathBenchError, match="ngspice gave points"):
        pb.compare({k: v for k, v in sim.items() if k != (1, "rise")}, timed)
    with pytest.raises(pb.PathBenchError, match="not positive"):
        pb.error_pct(0.19e-9, 0.0)


@pytest.mark.parametrize("clock_slew, tmax", [(6 * PS, 2 * PS), (18.6 * PS, 3.1 * PS),
                                              (300 * PS, 20 * PS)])
def test_timestep_limit_is_a_tenth_of_the_clock_ramp_from_2_to_20_ps(clock_slew, tmax):
    base = chain()
    ch = pb.Chain(base.design, base.corner, base.header, base.netlists, 5e-9, 2.5e-9,
                  clock_slew, 18.6 * PS, 5e-15, base.in_th, base.out_th, base.slew_lo,
                  base.slew_hi)
    line = next(x for x in ch.deck().splitlines() if x.startswith("tran "))
    step, _, _, limit = line.split()[1:]
    assert float(step) == float(limit) == pytest.approx(tmax, rel=1e-9)
