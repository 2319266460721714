import argparse
import math
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise.ngspice import SimulationError, printed_values  # noqa: E402

LIMITS = ROOT / "signoff" / "lna.limits.toml"
RECORD = ROOT / "doc" / "mismatch.rst"
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
FIGURES = ("bias_error_pct", "imbalance_db", "bias_code", "match_code", "trim_accepted")


def sample_logs(out):
    """(corner, sample, command.log) of every sample of one `signoff sim ... trim --samples N --out OUT` run."""
    folder = Path(out) / "spec" / "trim"
    if not folder.is_dir():
        raise SimulationError(f"{folder} is not there; run the trim bench with --samples N --out {out} first")
    found = []
    for sample_folder in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(sample_folder.name)
        if match is not None:
            found.append((match.group("corner"), int(match.group("sample")), sample_folder / "command.log"))
    return found


def read_run(out):
    """Figures of every sample of one `signoff sim ... trim --samples N --out OUT` run."""
    samples = {}
    for corner, sample, log in sample_logs(out):
        try:
            values = printed_values(log.read_text().splitlines())
        except (OSError, SimulationError) as error:
            values = {"error": str(error)}
        reasons = [line.split(":", 1)[1].strip() for line in log.read_text().splitlines()
                   if line.startswith("trim rejects the die:")] if log.is_file() else []
        samples[sample] = (corner, values, reasons)
    if not samples:
        raise SimulationError(f"{Path(out) / 'spec' / 'trim'} holds no sample runs")
    return samples


def row_limits(name):
    for spec in tomllib.loads(LIMITS.read_text())["spec"]:
        if spec["name"] == name:
            return spec.get("min"), spec.get("max")
    raise SimulationError(f"{LIMITS.name} has no row {name}")


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else float("nan")
    return mean, sigma


def summarise(samples):
    corner = next(iter(samples.values()))[0]
    bias_low, bias_high = row_limits("bias_mismatch")
    _, imbalance_high = row_limits("imbalance")
    lines = [corner, "-" * len(corner), ""]
    failures = []
    complete = {}
    for sample, (_, values, reasons) in samples.items():
        absent = [figure for figure in FIGURES if figure not in values]
        if absent:
            failures.append(f"sample {sample}: the run gave no {', '.join(absent)} ({values.get('error', 'see its command.log')})")
            continue
        complete[sample] = values
        if values["trim_accepted"] != 1:
            failures.append(f"sample {sample}: the trim rejects the die ({'; '.join(reasons) or 'no reason printed'})")
        if not bias_low <= values["bias_error_pct"] <= bias_high:
            failures.append(f"sample {sample}: pair current {values['bias_error_pct']:+.2f} % off nominal")
        if values["imbalance_db"] > imbalance_high:
            failures.append(f"sample {sample}: imbalance {values['imbalance_db']:.3f} dB")

    lines.append(f"{len(samples)} samples, {len(complete)} with every figure.")
    lines.append("")
    if complete:
        bias = {sample: values["bias_error_pct"] for sample, values in complete.items()}
        imbalance = {sample: values["imbalance_db"] for sample, values in complete.items()}
        bias_mean, bias_sigma = statistics(list(bias.values()))
        imbalance_mean, imbalance_sigma = statistics(list(imbalance.values()))
        bias_worst = max(bias, key=lambda sample: abs(bias[sample]))
        imbalance_worst = max(imbalance, key=imbalance.get)
        lines += [
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Figure",
            "     - Limit",
            "     - Mean",
            "     - Sigma",
            "     - Worst",
            "     - Worst sample",
            "   * - Pair current against 4.0 mA (%)",
            f"     - {bias_low:g} to {bias_high:g}",
            f"     - {bias_mean:+.3f}",
            f"     - {bias_sigma:.3f}",
            f"     - {bias[bias_worst]:+.3f}",
            f"     - {bias_worst}",
            "   * - Imbalance between the halves (dB)",
            f"     - at most {imbalance_high:g}",
            f"     - {imbalance_mean:.4f}",
            f"     - {imbalance_sigma:.4f}",
            f"     - {imbalance[imbalance_worst]:.4f}",
            f"     - {imbalance_worst}",
            "",
        ]
        for figure, label in (("bias_code", "Bias code"), ("match_code", "Match code")):
            counts = Counter(int(values[figure]) for values in complete.values())
            lines.append(f"{label} chosen: " + ", ".join(f"{code} ({counts[code]})" for code in sorted(counts)) + ".")
            lines.append("")
    lines.append("Failures:")
    lines.append("")
    lines += [f"- {failure}" for failure in failures] if failures else ["- none"]
    lines.append("")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record a mismatch run of the trim bench")
    parser.add_argument("runs", nargs="+", help="--out folders of `signoff sim signoff/lna.toml trim --samples N`")
    args = parser.parse_args(argv)
    lines = [
        "Mismatch",
        "========",
        "",
        "Generated by ``benches/mismatch_record.py`` (``make mismatch``) from the trim bench's",
        "mismatch samples (schematic, ``signoff sim signoff/lna.toml trim --samples N``, the tool's",
        "fixed seeds). The bias figure is the pair current in use, with isense tied low, after the",
        "trim. A sample that gives no figure counts as a failure.",
        "",
    ]
    failed = 0
    for run in args.runs:
        section, failures = summarise(read_run(run))
        lines += section
        failed += len(failures)
    RECORD.write_text("\n".join(lines))
    print(f"mismatch: {failed} failures, recorded in {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        sys.exit(f"mismatch: {error}")
