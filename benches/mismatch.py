"""PALTRA mismatch sweep summary"""

import sys
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parent.parent)

from model.measure import MeasureError, read_figures  # noqa: E402

FIGURES = ("best_code", "f0_trim_err_pct", "f0_monotonic", "f0_step_max_pct")
TRIM_LIMIT_PCT = 3


def sample_figures(text):
    """Figures of one ac sample; an error line fails the sample."""
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(errors[0])
    return read_figures(text, FIGURES)


def summary(samples):
    """Worst trim, worst step and the trimmed share over named samples, failures listed."""
    if not samples:
        raise MeasureError("no samples")
    figures, failures = {}, {}
    for name, text in samples.items():
        try:
            figures[name] = sample_figures(text)
        except MeasureError as error:
            failures[name] = str(error)
    trimmed = [name for name, values in figures.items() if values["f0_trim_err_pct"] <= TRIM_LIMIT_PCT]
    result = {
        "samples": len(samples),
        "failed": failures,
        "trimmed_pct": 100 * len(trimmed) / len(samples),
        "not_monotonic": sorted(name for name, values in figures.items() if values["f0_monotonic"] != 1),
    }
    if figures:
        result["worst_trim"] = max(figures.items(), key=lambda item: item[1]["f0_trim_err_pct"])
        result["worst_step"] = max(figures.items(), key=lambda item: item[1]["f0_step_max_pct"])
    return result


def main():
    folder = Path(sys.argv[1])
    logs = sorted(folder.glob("tt_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        sys.exit(f"error: no sample logs in {folder}")
    print(f"reading {len(logs)} samples in {folder}")
    result = summary({path.parent.name: path.read_text() for path in logs})
    for name, reason in result["failed"].items():
        print(f"failed {name}: {reason}")
    print(f"samples = {result['samples']}")
    print(f"failed = {len(result['failed'])}")
    if "worst_trim" in result:
        name, values = result["worst_trim"]
        print(f"f0_trim_err_worst_pct = {values['f0_trim_err_pct']:.4g} ({name}, code {values['best_code']:.0f})")
        name, values = result["worst_step"]
        print(f"f0_step_worst_pct = {values['f0_step_max_pct']:.4g} ({name})")
    print(f"not_monotonic = {len(result['not_monotonic'])}")
    print(f"trimmed_within_3pct = {result['trimmed_pct']:.4g}")
    if result["failed"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
