import numpy as np
import pytest

from lofnoise.ngspice import Session, SimulationError, read_wrdata, run_batch


# BATCH RUNS

def test_batch_reads_wrdata_and_printed_values(cases, tmp_path):
    results = run_batch(cases / "divider.sp", tmp_path)
    assert results["v(outp,outn)"] == pytest.approx(np.full(5, 0.25))
    assert np.iscomplexobj(results["v(outp,outn)"])
    assert results["frequency"][0] == pytest.approx(1.55e9)

    printed = run_batch(cases / "meas_ok.sp", tmp_path)
    assert printed["v(b)"] == pytest.approx(0.25)
    assert printed["half"] == pytest.approx(0.25)


def test_batch_accepts_deck_text(cases, tmp_path):
    results = run_batch((cases / "meas_ok.sp").read_text(), tmp_path)
    assert results["half"] == pytest.approx(0.25)


def test_batch_writes_spiceinit(cases, tmp_path):
    run_batch(cases / "meas_ok.sp", tmp_path, kit=True)
    settings = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in settings
    assert "set ngbehavior=hsa" in settings


@pytest.mark.parametrize(
    "deck, message",
    [
        ("meas_failed.sp", "failed"),
        ("missing_output.sp", "nonexistent"),
        ("bad_include.sp", "nokit"),
    ],
)
def test_batch_errors_raise(cases, tmp_path, deck, message):
    with pytest.raises(SimulationError, match=message):
        run_batch(cases / deck, tmp_path)


def test_batch_missing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        run_batch(tmp_path / "absent.sp", tmp_path)


def test_batch_stale_output_is_not_reused(cases, tmp_path):
    (tmp_path / "missing_output.dat").write_text(" v(a)\n 1.0\n")
    with pytest.raises(SimulationError):
        run_batch(cases / "missing_output.sp", tmp_path)


# WRDATA FILES

def test_wrdata_unparsed_line_raises(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" frequency v(a) v(a)\n 1e9 0.5 0.1\n 2e9 0.5 oops\n")
    with pytest.raises(SimulationError, match="unparsed line"):
        read_wrdata(path)


def test_wrdata_without_header_raises(tmp_path):
    path = tmp_path / "bare.dat"
    path.write_text(" 1e9 0.5 0.1\n")
    with pytest.raises(SimulationError, match="no vector names"):
        read_wrdata(path)


def test_wrdata_empty_and_missing_raise(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(SimulationError, match="empty"):
        read_wrdata(tmp_path / "empty.dat")
    with pytest.raises(SimulationError, match="not written"):
        read_wrdata(tmp_path / "absent.dat")


def test_wrdata_complex_and_real_columns(tmp_path):
    path = tmp_path / "mixed.dat"
    path.write_text(" frequency v(a) v(a) vm(a)\n 1e9 0.3 -0.4 0.5\n 2e9 0.6 0.8 1.0\n")
    vectors = read_wrdata(path)
    assert vectors["v(a)"] == pytest.approx(np.array([0.3 - 0.4j, 0.6 + 0.8j]))
    assert vectors["vm(a)"] == pytest.approx(np.array([0.5, 1.0]))
    assert not np.iscomplexobj(vectors["vm(a)"])


# SESSIONS

def test_session_alterparam_and_reset_change_the_circuit(cases, tmp_path):
    with Session(cases / "session_resistor.sp", tmp_path) as session:
        session.run("op")
        assert session.value("i(v1)") == pytest.approx(-1e-3)

        session.command("alterparam rval=2k")
        session.run("op")
        assert session.value("i(v1)") == pytest.approx(-1e-3), "alterparam acts only after reset"

        session.command("reset")
        session.run("op")
        assert session.value("i(v1)") == pytest.approx(-0.5e-3)

        session.alter(rval="4k")
        session.run("op")
        assert session.vectors(["i(v1)"])["i(v1)"] == pytest.approx([-0.25e-3])


def test_session_reports_errors(cases, tmp_path):
    with Session(cases / "session_resistor.sp", tmp_path) as session:
        with pytest.raises(SimulationError, match="not found"):
            session.command("alterparam nosuch=1")
        with pytest.raises(SimulationError, match="no such command"):
            session.command("nosuchcommand")
        with pytest.raises(SimulationError, match="not available"):
            session.command("print v(nonexistent)")
        session.run("op")
        assert session.value("v(a)") == pytest.approx(1.0)


def test_session_reads_a_device_parameter(cases, tmp_path):
    with Session(cases / "session_resistor.sp", tmp_path) as session:
        session.alter(rval="3k")
        session.run("op")
        assert session.expression_value("@r1[resistance]") == pytest.approx(3e3)
        assert session.expression_value("2 * v(a)") == pytest.approx(2.0)


def test_session_sees_ngspice_exit(cases, tmp_path):
    session = Session(cases / "session_resistor.sp", tmp_path)
    with pytest.raises(SimulationError, match="exited"):
        session.command("quit")
    with pytest.raises(SimulationError, match="exited"):
        session.command("op")
    session.close()


def test_session_rejects_bad_deck(cases, tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        Session(tmp_path / "absent.sp", tmp_path)
    with pytest.raises(SimulationError, match="nokit"):
        Session(cases / "bad_include.sp", tmp_path)


def test_session_ac_vectors(cases, tmp_path):
    with Session(cases / "divider.sp", tmp_path) as session:
        plot = session.run("ac lin 3 1.5e9 1.6e9")
        assert plot.startswith("ac")
        vectors = session.vectors(["v(outp,outn)", "v(inp,inn)"])
        assert vectors["frequency"] == pytest.approx([1.5e9, 1.55e9, 1.6e9])
        assert np.abs(vectors["v(outp,outn)"] / vectors["v(inp,inn)"]) == pytest.approx(np.full(3, 0.25))


# MISMATCH DRAW

def _drain_current(session):
    session.run("op")
    return -session.value("i(vd)")


def test_mismatch_draw_survives_alterparam_and_reset(cases, tmp_path):
    with Session(cases / "mismatch_off.sp", tmp_path / "off", kit=True) as session:
        nominal = _drain_current(session)

    with Session(cases / "mismatch_seed2.sp", tmp_path / "seed2", kit=True) as session:
        first = _drain_current(session)
        session.alter(vgs=0.8)
        raised = _drain_current(session)
        session.alter(vgs=0.7)
        again = _drain_current(session)
        session.command("reset")
        reset_only = _drain_current(session)

    with Session(cases / "mismatch_seed3.sp", tmp_path / "seed3", kit=True) as session:
        other_seed = _drain_current(session)

    batch = -run_batch(cases / "mismatch_batch.sp", tmp_path / "batch", kit=True)["i(vd)"]

    assert raised > 2 * first, "the parameter change must reach the device"
    assert again == pytest.approx(first, rel=1e-9)
    assert reset_only == pytest.approx(first, rel=1e-9)
    assert batch == pytest.approx(first, rel=1e-9)
    assert abs(first / nominal - 1) > 0.01, "seed 2 must draw a visible mismatch"
    assert abs(other_seed / first - 1) > 0.01, "another seed must draw another sample"


def test_session_noise_reads_the_spectra(cases, tmp_path):
    with Session(cases / "noise_pad.sp", tmp_path) as session:
        first = session.noise("noise v(bp,bn) vin lin 3 1.55e9 1.6e9")
        session.command("alter r2p 74.7")
        second = session.noise("noise v(bp,bn) vin lin 3 1.55e9 1.6e9")
    assert first["frequency"] == pytest.approx([1.55e9, 1.575e9, 1.6e9])
    assert first["inoise_spectrum"] == pytest.approx(np.full(3, 2.525e-9), rel=1e-3)
    assert np.all(second["inoise_spectrum"] > 1.05 * first["inoise_spectrum"])


def test_noise_summary_holds_every_share(cases, tmp_path):
    with Session(cases / "noise_pad.sp", tmp_path) as session:
        values = session.noise_summary("noise v(bp,bn) vin lin 1 1.575e9 1.575e9 1")
    shares = [value for name, value in values.items()
              if name.startswith("onoise_r") and name.count("_") == 1]
    assert len(shares) == 8
    assert sum(share**2 for share in shares) == pytest.approx(values["onoise_spectrum"] ** 2, rel=1e-6)


def test_session_vectors_with_the_scale_asked_for(cases, tmp_path):
    with Session(cases / "sp_matched.sp", tmp_path) as session:
        session.run("sp lin 3 1.5e9 1.6e9")
        vectors = session.vectors(["frequency", "S_1_1"])
    assert vectors["frequency"] == pytest.approx([1.5e9, 1.55e9, 1.6e9])
    assert np.abs(vectors["S_1_1"]) == pytest.approx(np.zeros(3), abs=1e-9)


def test_tolerated_messages_pass_and_others_still_raise(cases, tmp_path):
    results = run_batch(cases / "meas_failed.sp", tmp_path, tolerate=[r"never"])
    assert "never" not in results
    with pytest.raises(SimulationError, match="failed"):
        run_batch(cases / "meas_failed.sp", tmp_path, tolerate=[r"no such plot"])


def test_session_wait_is_bounded(cases, tmp_path):
    session = Session(cases / "session_resistor.sp", tmp_path)
    with pytest.raises(SimulationError, match="no answer"):
        session.command("shell sleep 5", timeout=0.5)
    assert session._process.poll() is not None, "a session that timed out must be ended"
    session.close()
