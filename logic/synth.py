#!/usr/bin/env python3
"""Synthesis of rx_logic for sky130hd with Yosys, failing on a latch, an inferred memory or a warning."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODULES = ("rx_gearbox", "rx_sequencer", "rx_lms", "rx_cdr", "rx_wires", "rx_prbs", "rx_scan",
           "rx_regs", "rx_logic")
SOURCES = [ROOT / "logic" / f"{name}.sv" for name in MODULES]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MAPPED_LATCHES = ("sky130_fd_sc_hd__dlx*", "sky130_fd_sc_hd__dlr*",
                  "sky130_fd_sc_hd__lpflow_inputisolatch*", "$_DLATCH*", "$_SR_*")


class SynthesisError(RuntimeError):
    pass


def script(sources, top, folder, liberty):
    mapped = " ".join(f"t:{pattern}" for pattern in MAPPED_LATCHES)
    return "\n".join([
        f"read_slang {' '.join(str(source) for source in sources)} --top {top}",
        f"hierarchy -check -top {top}",
        "proc",
        "opt_clean",
        f"tee -q -o {folder}/latches.txt select -list t:$dlatch t:$adlatch t:$dlatchsr",
        f"tee -q -o {folder}/check.txt check",
        "memory -nomap",
        f"tee -q -o {folder}/memories.txt select -list t:$mem t:$mem_v2",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -q -o {folder}/mapped_latches.txt select -list {mapped}",
        f"tee -q -o {folder}/stat.txt stat -liberty {liberty}",
    ]) + "\n"


def text(path):
    if not path.exists():
        raise SynthesisError(f"Yosys wrote no {path.name}")
    return path.read_text()


def listed(path):
    """Objects that a `select -list` wrote, one a line."""
    return [line.strip() for line in text(path).splitlines() if line.strip()]


def synthesise(folder, sources=SOURCES, top="rx_logic", timeout_s=600):
    """Run Yosys into folder and return what it found; raises SynthesisError if it cannot run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SynthesisError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY
    if not liberty.exists():
        raise SynthesisError(f"no sky130hd Liberty at {liberty}")
    (folder / "synth.ys").write_text(script(sources, top, folder, liberty))

    # ABC hangs where TMPDIR is a long path
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        run = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(folder / "synth.ys")],
                             capture_output=True, text=True, timeout=timeout_s, env=environment)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise SynthesisError(f"Yosys did not run to the end: {failure}") from None
    if run.returncode != 0:
        raise SynthesisError(f"Yosys failed ({run.returncode}): {(run.stderr or run.stdout).strip()[-800:]}")

    log = text(folder / "yosys.log")
    warnings = [line.strip() for line in log.splitlines() if re.match(r"\s*Warning:", line)]
    # read_slang turns an always_comb that keeps a value into a loop through a mux, not a $dlatch
    loops = [line.strip() for line in text(folder / "check.txt").splitlines()
             if "found logic loop" in line]
    area = re.search(r"Chip area for (?:top )?module '\\?%s':\s*([\d.]+)" % top,
                     text(folder / "stat.txt"))
    if area is None:
        raise SynthesisError("Yosys stat gave no chip area")
    return {"latches": listed(folder / "latches.txt") + listed(folder / "mapped_latches.txt") + loops,
            "memories": listed(folder / "memories.txt"), "warnings": warnings,
            "area_um2": float(area.group(1))}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/synth")
    try:
        report = synthesise(folder)
    except SynthesisError as failure:
        print(f"synth: FAILED: {failure}", file=sys.stderr)
        return 1
    print(f"latches = {len(report['latches'])}")
    print(f"memories = {len(report['memories'])}")
    print(f"yosys_warnings = {len(report['warnings'])}")
    print(f"area_um2 = {report['area_um2']:.0f}")
    for line in report["latches"] + report["memories"] + report["warnings"]:
        print(f"  {line}")
    return 0 if not (report["latches"] or report["memories"] or report["warnings"]) else 1


if __name__ == "__main__":
    sys.exit(main())
