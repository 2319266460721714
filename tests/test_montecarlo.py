import json

import pytest

from benches import load
from lofnoise.model import ModelError
from lofnoise.trim import BIAS_SENSE_RATIO
from test_model import die_model

montecarlo = load("montecarlo")
EXACT = (BIAS_SENSE_RATIO,) * 8


def quiet_die(**changes):
    values = dict(corner="tt", lg_scale=1.0, bond_scale=1.0, iref_scale=1.0, mim_scale=1.0, sense_sample="exact",
                  sense_ratios=EXACT, common_offset=0.0, group_offsets=(0.0,) * len(montecarlo.DAC_GROUPS))
    values.update(changes)
    return montecarlo.Die(**values)


def sample_log(ratios, extra=""):
    lines = ["bias_code = 4", "match_code = 9", "bias_error_pct = 0.5000"]
    lines += [f"sense_ratio_bc{code} = {ratio:.6f}" for code, ratio in enumerate(ratios)]
    return "\n".join(lines) + "\n" + extra


def write_sense_run(folder, corners=montecarlo.CORNERS, samples=2, ratios=EXACT):
    """A trim bench --out folder with a nominal die and mismatch samples at each corner."""
    trim = folder / "spec" / "trim"
    for corner in corners:
        (trim / corner).mkdir(parents=True)
        (trim / corner / "command.log").write_text("trim: ngspice reported errors after 'op'\n")
        for sample in range(1, samples + 1):
            (trim / f"{corner}_sample_{sample}").mkdir()
            (trim / f"{corner}_sample_{sample}" / "command.log").write_text(sample_log(ratios))
    return folder


def test_dac_groups_follow_the_drawn_law():
    die = quiet_die()
    for code in range(8):
        assert montecarlo.dac_factor(die, code) == pytest.approx(1.0)


def test_a_group_offset_moves_only_the_codes_that_use_it():
    offsets = [0.0] * len(montecarlo.DAC_GROUPS)
    offsets[3] = 0.01  # bc2's own group
    die = quiet_die(group_offsets=tuple(offsets))
    assert montecarlo.dac_factor(die, 3) == pytest.approx(1.0)
    assert montecarlo.dac_factor(die, 4) == pytest.approx(1 + 0.01 * 93 / 392)


def test_a_nominal_die_trims_and_meets_its_limits():
    result = montecarlo.trim_die(die_model(), quiet_die())
    assert result["accepted"]
    assert result["bias_clamp"] is None
    assert result["sense_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert abs(result["error_after_mhz"]) < abs(result["error_before_mhz"]) + 30
    assert abs(result["bias_error_pct"]) < 5


def test_a_sense_error_lands_on_the_pair():
    plain = montecarlo.trim_die(die_model(), quiet_die())
    high = montecarlo.trim_die(die_model(), quiet_die(sense_ratios=tuple(1.02 * ratio for ratio in EXACT)))
    assert high["bias_code"] == plain["bias_code"]
    assert high["sense_error_pct"] == pytest.approx(2.0)
    assert (1 + high["bias_error_pct"] / 100) * 1.02 == pytest.approx(1 + plain["bias_error_pct"] / 100)


def test_the_sense_ratio_is_taken_at_the_chosen_code():
    plain = montecarlo.trim_die(die_model(), quiet_die())
    code = plain["bias_code"]
    ratios = list(EXACT)
    ratios[code] *= 0.99
    moved = montecarlo.trim_die(die_model(), quiet_die(sense_ratios=tuple(ratios)))
    assert moved["sense_error_pct"] == pytest.approx(-1.0)
    others = [c for c in range(8) if c != code]
    ratios = [BIAS_SENSE_RATIO * (0.9 if c in others else 1.0) for c in range(8)]
    assert montecarlo.trim_die(die_model(), quiet_die(sense_ratios=tuple(ratios)))["bias_error_pct"] == \
        pytest.approx(plain["bias_error_pct"])


@pytest.mark.parametrize("iref_scale, code", [(0.7, 7), (1.3, 0)])
def test_an_offset_beyond_the_code_range_is_counted_as_a_clamp(iref_scale, code):
    result = montecarlo.trim_die(die_model(), quiet_die(iref_scale=iref_scale))
    assert result["bias_code"] == code
    assert result["bias_clamp"] == code
    assert not result["accepted"]


def test_a_common_offset_moves_only_the_code():
    plain = montecarlo.trim_die(die_model(), quiet_die())
    low = montecarlo.trim_die(die_model(), quiet_die(common_offset=-0.10))
    assert low["bias_code"] > plain["bias_code"]
    assert low["sense_error_pct"] == plain["sense_error_pct"]
    assert abs(low["bias_error_pct"]) < 5


# SENSE SAMPLES

def test_sense_samples_are_read_by_corner_without_the_nominal_dies(tmp_path):
    ratios = tuple(0.99 + 0.001 * code for code in range(8))
    run = write_sense_run(tmp_path / "sense", samples=3, ratios=ratios)
    samples = montecarlo.read_sense_samples([run])
    assert list(samples) == list(montecarlo.CORNERS)
    for corner, by_sample in samples.items():
        assert len(by_sample) == 3
        assert all(f"{corner}_sample_" in name for name in by_sample)
        assert all(values == pytest.approx(ratios) for values in by_sample.values())


def test_sense_samples_may_come_from_several_runs(tmp_path):
    first = write_sense_run(tmp_path / "first", corners=("tt", "ss_cold"))
    second = write_sense_run(tmp_path / "second", corners=("ss_hot", "ff_cold"))
    assert list(montecarlo.read_sense_samples([first, second])) == list(montecarlo.CORNERS)


def test_sense_samples_missing_a_corner_or_a_run_fail(tmp_path):
    run = write_sense_run(tmp_path / "sense", corners=("tt", "ss_cold", "ss_hot"))
    with pytest.raises(montecarlo.SenseError, match="ff_cold"):
        montecarlo.read_sense_samples([run])
    with pytest.raises(montecarlo.SenseError, match="is not there"):
        montecarlo.read_sense_samples([tmp_path / "none"])


def test_a_sample_that_gave_no_sense_ratio_fails(tmp_path):
    run = write_sense_run(tmp_path / "sense")
    log = run / "spec" / "trim" / "ss_hot_sample_2" / "command.log"
    log.write_text("trim: ngspice reported errors after 'op'\n")
    with pytest.raises(montecarlo.SenseError, match="ss_hot_sample_2.*gives no sense_ratio_bc0"):
        montecarlo.read_sense_samples([run])


def test_a_sample_without_its_log_or_with_a_garbled_line_fails(tmp_path):
    run = write_sense_run(tmp_path / "sense")
    (run / "spec" / "trim" / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(montecarlo.SenseError, match="can't read"):
        montecarlo.read_sense_samples([run])
    (run / "spec" / "trim" / "tt_sample_1" / "command.log").write_text(sample_log(EXACT, "sense_error_pct = n/a\n"))
    with pytest.raises(montecarlo.SenseError, match="unparsed"):
        montecarlo.read_sense_samples([run])


def test_a_sense_ratio_that_is_not_positive_fails(tmp_path):
    run = write_sense_run(tmp_path / "sense", ratios=(0.0,) + EXACT[1:])
    with pytest.raises(montecarlo.SenseError, match="not a positive number"):
        montecarlo.read_sense_samples([run])


def test_each_die_takes_a_sample_of_its_own_corner(tmp_path):
    samples = {corner: {f"{corner}_{index}": (1.0 + 0.01 * index,) * 8 for index in range(3)}
               for corner in montecarlo.CORNERS}
    models = {corner: die_model() for corner in montecarlo.CORNERS}
    dies = montecarlo.draw_dies(models, samples, 200, montecarlo.SEED)
    for die in dies:
        assert die.sense_sample.startswith(die.corner + "_")
        assert die.sense_ratios == samples[die.corner][die.sense_sample]
    assert len({die.sense_sample for die in dies}) == 12


def write_models(folder):
    paths = []
    for corner in montecarlo.CORNERS:
        path = folder / f"{corner}.json"
        data = json.loads(die_model().to_json())
        data["corner"] = corner
        path.write_text(json.dumps(data))
        paths.append(str(path))
    return paths


def test_models_of_the_wrong_corner_or_unreadable_fail(tmp_path):
    paths = write_models(tmp_path)
    sense = ["--sense", str(write_sense_run(tmp_path / "sense"))]
    swapped = [paths[1], paths[0], *paths[2:]]
    with pytest.raises(ModelError, match="expected tt"):
        montecarlo.main([*swapped, *sense, "--dies", "5", "--no-record", "--out", str(tmp_path / "out")])
    with pytest.raises(ModelError, match="can't read"):
        montecarlo.main([str(tmp_path / "missing.json"), *paths[1:], *sense, "--dies", "5", "--no-record"])
    (tmp_path / "tt.json").write_text("{")
    with pytest.raises(ModelError, match="unreadable"):
        montecarlo.main([*paths, *sense, "--dies", "5", "--no-record", "--out", str(tmp_path / "out")])


def test_a_run_without_sense_samples_stops(tmp_path, capsys):
    paths = write_models(tmp_path)
    with pytest.raises(SystemExit) as stop:
        montecarlo.main([*paths, "--dies", "5", "--no-record", "--out", str(tmp_path / "out")])
    assert stop.value.code != 0
    assert "--sense" in capsys.readouterr().err
    with pytest.raises(montecarlo.SenseError):
        montecarlo.main([*paths, "--sense", str(tmp_path / "none"), "--dies", "5", "--no-record",
                         "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def test_a_small_run_writes_every_die(tmp_path, capsys):
    paths = write_models(tmp_path)
    sense = str(write_sense_run(tmp_path / "sense"))
    assert montecarlo.main(["--sense", sense, *paths, "--dies", "20", "--no-record", "--out", str(tmp_path / "out")]) == 0
    lines = (tmp_path / "out" / "dies.txt").read_text().splitlines()
    assert lines[0].startswith("# generated by benches/montecarlo.py")
    assert "sense_error_pct" in lines[1].split()
    assert len(lines) == 22
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["dies"] == "20"
    assert {"bias_within_limit", "bias_clamped_bc0", "bias_clamped_bc7"} <= set(printed)


def test_sense_samples_of_several_runs_reach_the_record(tmp_path, monkeypatch):
    paths = write_models(tmp_path)
    first = str(write_sense_run(tmp_path / "first", corners=("tt", "ss_cold")))
    second = str(write_sense_run(tmp_path / "second", corners=("ss_hot", "ff_cold")))
    monkeypatch.setattr(montecarlo, "RECORD", tmp_path / "montecarlo.rst")
    arguments = ["--sense", first, *paths, "--sense", second, "--dies", "10", "--out", str(tmp_path / "out")]
    assert montecarlo.main(arguments) == 0
    text = (tmp_path / "montecarlo.rst").read_text()
    assert f"- ``{first}``" in text and f"- ``{second}``" in text


def test_the_record_names_its_sense_samples_and_the_clamps(tmp_path, monkeypatch):
    paths = write_models(tmp_path)
    sense = str(write_sense_run(tmp_path / "sense", ratios=tuple(1.01 * ratio for ratio in EXACT)))
    monkeypatch.setattr(montecarlo, "RECORD", tmp_path / "montecarlo.rst")
    assert montecarlo.main([*paths, "--sense", sense, "--dies", "20", "--out", str(tmp_path / "out")]) == 0
    text = (tmp_path / "montecarlo.rst").read_text()
    assert f"- ``{sense}``" in text
    assert "Sense error" in text and "+1.000" in text
    assert "The bias code is clamped" in text
    assert "bias error within 5%" in text
