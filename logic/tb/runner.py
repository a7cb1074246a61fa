"""Builds the Icarus simulation of rx_logic once into a folder and runs the cases in it."""
import json
import resource
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent.parent
SOURCES = [ROOT / "logic" / f"{name}.sv" for name in (
    "rx_gearbox", "rx_sequencer", "rx_lms", "rx_cdr", "rx_wires", "rx_prbs", "rx_scan", "rx_regs",
    "rx_logic")] + [TB / "tb_rx_logic.sv"]
TOP = "tb_rx_logic"


class CaseError(RuntimeError):
    """A case that could not run or left no results."""


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _runner():
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(folder):
    """Compile the testbench into folder unless it is already up to date there."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder, timescale=("1ps", "1ps"),
                     log_file=folder / "build.log")
    except (SystemExit, Exception) as failure:
        raise CaseError(f"Icarus build failed ({failure}); see {folder / 'build.log'}") from None
    if not (folder / "sim.vvp").exists():
        raise CaseError(f"Icarus build left no sim.vvp in {folder}")
    return runner


def run_case(folder, case, params=None, runner=None, module="cases", paths=()):
    """Run one named case with its parameters and return its results.

    The case is a cocotb test in module (cases.py here, or a bench's own module found on paths).
    It reads its parameters with cases.parameters() and writes its dict with cases.save(). The
    results are that dict plus "cpu_s", the CPU seconds of its simulator process.
    """
    folder = Path(folder).resolve()
    runner = runner or build(folder)
    work = folder / case
    work.mkdir(exist_ok=True)
    params_file, results_file = work / "params.json", work / "results.json"
    params_file.write_text(json.dumps(params or {}, indent=1))
    results_file.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    for entry in (str(ROOT), str(TB), *map(str, paths)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    # The cases check with their own records, so pytest's assertion rewriting, which costs
    # seconds of imports a case, is left out. NumPy's BLAS runs on one thread, as every
    # simulator here does.
    environment = {"NIPE_LOGIC_PARAMS": str(params_file), "NIPE_LOGIC_RESULTS": str(results_file),
                   "COCOTB_LOG_LEVEL": "INFO", "COCOTB_REWRITE_ASSERTION_FILES": "",
                   "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}

    cpu = _children_cpu()
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=case, build_dir=folder,
                    test_dir=work, extra_env=environment, log_file=work / "sim.log")
    except SystemExit as failure:
        raise CaseError(f"case {case} stopped the simulator ({failure.code}); see {work / 'sim.log'}") from None
    cpu = _children_cpu() - cpu
    if not results_file.exists():
        raise CaseError(f"case {case} left no results; see {work / 'sim.log'}")
    results = json.loads(results_file.read_text())
    results["cpu_s"] = round(cpu, 2)
    return results


def train(blocks, folder, ppm=0.0, seed=1, channel=None, offsets_mv=None, words=4000,
          track_words=256, noise_mv=1.0, jitter_ps=10.0, fext=True, trace=False):
    """Codes that rx_logic finds on the model of one corner, and a record of its start-up.

    blocks is the dict that benches/lane.py writes as blocks.json, channel the backplane's
    parameter file (model.channel's own by default) and folder a scratch folder, where the
    simulation is built once and reused. The far end sends PRBS31 from the first word with
    the given noise, jitter and frequency offset, and the crosstalk aggressor its own PRBS31
    unless fext is False. The logic runs from power-on to tracking, then track_words more, and
    its codes are read through the registers.

    Returns (codes, record): codes is a model.lane.Codes with gain, taps, dLev, the six
    slicers' own trim codes and the data PI code; record holds the fault flags ("faults"),
    the word at which each step began ("step_words"), the checks made on the way, "cpu_s", and
    with trace the gain, taps, data PI code and step on the wires of every word ("trace").
    Raises CaseError if the simulation cannot run or the logic never reaches tracking.
    """
    from model.lane import Codes

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks_file = folder / "blocks.json"
    blocks_file.write_text(json.dumps(blocks))
    params = {"blocks": str(blocks_file), "channel": channel and str(channel), "ppm": ppm,
              "seed": seed, "offsets_mv": offsets_mv, "words": words, "track_words": track_words,
              "noise_mv": noise_mv, "jitter_ps": jitter_ps, "fext": fext, "trace": trace}
    record = run_case(folder, "train", params)
    if not any(item["name"] == "reaches tracking" and item["passed"] for item in record["checks"]):
        raise CaseError(f"the logic did not reach tracking in {words} words ({record['step_words']})")
    found = record["codes"]
    codes = Codes(gain=found["gain"], tap1=found["taps"][0], tap2=found["taps"][1],
                  tap3=found["taps"][2], dlev=found["dlev"], offsets=tuple(found["offsets"]),
                  pi_data=found["pi_data"])
    return codes, record


if __name__ == "__main__":
    print(json.dumps(run_case(sys.argv[1], sys.argv[2], json.loads(sys.argv[3]) if len(sys.argv) > 3 else {}), indent=1))
