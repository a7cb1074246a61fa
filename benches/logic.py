#!/usr/bin/env python3
"""Logic bench: rx_logic closed around the model's sample-level path, and its Icarus reset test."""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import runner  # noqa: E402

BLOCKS = ROOT / "tests" / "cases" / "blocks_tt.json"

# Slicer offsets the bench gives the model, within the 33 mV that the slicer bench measured
# before trim, so that the trim has work to do at every slicer (data, error, edge; even, odd).
OFFSETS_MV = [23.0, -17.5, 31.2, -8.4, 12.7, -26.3]
OUT_OF_RANGE_MV = 300.0
FAULT_SLICER = "error_odd"
# offset added in tracking to the even data, error and edge slicers, three trim codes
SHIFT_MV = 12.0
SLICER_INDEX = {"data_even": 0, "data_odd": 1, "error_even": 2, "error_odd": 3, "edge_even": 4,
                "edge_odd": 5}


def cases():
    """Name, cocotb case and parameters of every case, in the order they run."""
    blocks = str(BLOCKS)
    common = {"blocks": blocks, "offsets_mv": OFFSETS_MV, "noise_mv": 1.0, "jitter_ps": 10.0,
              "seed": 1}
    beyond = list(OFFSETS_MV)
    beyond[SLICER_INDEX[FAULT_SLICER]] = OUT_OF_RANGE_MV
    return [
        ("startup_0ppm", "startup", {**common, "ppm": 0.0, "scan": True}),
        ("startup_+100ppm", "startup", {**common, "ppm": 100.0}),
        ("startup_-100ppm", "startup", {**common, "ppm": -100.0, "shift_mv": SHIFT_MV}),
        ("calibration_fault", "calibration_fault", {**common, "offsets_mv": beyond,
                                                    "slicer": FAULT_SLICER}),
        ("word_clock_reset", "word_clock_reset", common),
        ("prbs", "prbs_checker", {}),
    ]


def reset_test(folder):
    """Compile and run the plain Icarus reset test; the count of unknown output bits."""
    sources = [str(path) for path in runner.SOURCES if path.name != "tb_rx_logic.sv"]
    binary = folder / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_test", *sources,
                            str(ROOT / "logic" / "tb" / "reset_test.sv")],
                           capture_output=True, text=True, timeout=300)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise runner.CaseError(f"reset test did not compile; see {folder / 'reset_build.log'}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^unknown_output_bits = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or found is None:
        raise runner.CaseError(f"reset test gave no count; see {folder / 'reset_test.log'}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown_"):
            print(f"logic: reset test: {line}")
    return int(found.group(1))


def report_startup(name, results):
    codes, reference = results["codes"], results.get("reference", {})
    print(f"logic: {name}: codes gain {codes['gain']}, taps {codes['taps']}, "
          f"pi {codes['pi_data']}, integral {codes['cdr_integral']}; reference adaptation gain "
          f"{reference.get('gain')}, taps {reference.get('taps')}, pi {reference.get('pi_data')}")
    print(f"logic: {name}: steps began at words {results['step_words']}")
    residuals = results.get("trim_residual_mv", {})
    print(f"logic: {name}: trim codes {results.get('trim_codes')}")
    print(f"logic: {name}: offset left after trim, mV (model offset plus trim code): " +
          ", ".join(f"{slicer} {value:+.1f}" for slicer, value in residuals.items()))
    if "tracking" in results:
        shift = results["tracking"]
        print(f"logic: {name}: trim codes {shift['before']} moved to {shift['after']} after "
              f"{shift['shift_mv']:+g} mV on the even data, error and edge slicers")
    for point in results.get("scan", []):
        print(f"logic: {name}: scan phase {point['phase']:+d}, threshold {point['threshold']:+d}, "
              f"half {point['half']}: {point['mismatches']} mismatches, {point['ones']} ones "
              f"of {point['counted']} bits")


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    children_before = children.ru_utime + children.ru_stime

    unknown = reset_test(folder)
    bench = runner.build(folder / "sim")
    failures = 0
    flagged = 0
    summary = {}
    for name, case, params in cases():
        results = runner.run_case(folder / "sim", case, params, runner=bench)
        failed = [item for item in results["checks"] if not item["passed"]]
        failures += len(failed)
        for item in results["checks"]:
            print(f"logic: {name}: {'PASS' if item['passed'] else 'FAIL'} {item['name']}"
                  + (f" ({item['detail']})" if item["detail"] else ""))
        if case == "startup":
            report_startup(name, results)
        if case == "calibration_fault":
            flagged = results["flagged"]
        print(f"logic: {name}: {'PASS' if not failed else 'FAIL'}, {len(results['checks'])} checks, "
              f"{len(failed)} failed, {results['cpu_s']:.1f} CPU s")
        summary[name] = results
    (folder / "logic_results.json").write_text(json.dumps(summary, indent=1))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime - children_before
    print(f"failures = {failures}")
    print(f"calibration_fault_flagged = {flagged}")
    print(f"unknown_output_bits = {unknown}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (runner.CaseError, OSError, subprocess.TimeoutExpired, KeyError) as failure:
        print(f"logic: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
