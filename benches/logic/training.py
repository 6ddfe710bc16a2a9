"""Training entry for the model bench: span_ctrl in Icarus around 16 LinkLane objects."""

import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent


def run_training(parameters_json, lanes_json, directory) -> dict:
    """Train 16 model lanes at both rates, then idle and wake at both rates.

    parameters_json is a LinkParameters file and lanes_json lists 16 lanes, each with skew_ps,
    offset_a_mv, offset_b_mv and seed. The simulation runs in `directory`. The result holds
    training_failures, wake_full_cycles and wake_half_cycles (worst working lane, or the 600-word
    time-out if the link did not come back or no lane trained), each lane's trained codes, lane 0's
    error count at each code of both sweeps, and cpu_s. A simulation that fails or leaves no result raises RuntimeError.
    """
    for path in (parameters_json, lanes_json):
        if not Path(path).is_file():
            raise FileNotFoundError(f"no file at {path}")
    for path in (ROOT, BENCH):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    from cocotb_tools.runner import get_runner
    from rtl_files import rtl_sources

    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    result_path = directory / "training.json"
    result_path.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(ROOT) + [BENCH / "span_tb.sv"],
                 hdl_toplevel="span_tb", build_dir=directory / "sim_build", always=True,
                 timescale=("1ps", "1ps"), log_file=directory / "build.log")
    environment = {
        "LOGIC_PARAMETERS": str(Path(parameters_json).resolve()),
        "LOGIC_LANES": str(Path(lanes_json).resolve()),
        "LOGIC_TRAINING_RESULT": str(result_path),
    }
    try:
        runner.test(test_module="training_run", hdl_toplevel="span_tb",
                    build_dir=directory / "sim_build", test_dir=directory,
                    results_xml=str(directory / "training.xml"), extra_env=environment,
                    seed=1, log_file=directory / "training.log")
    except SystemExit as error:
        raise RuntimeError(f"the training simulation ended with status {error.code}") from error
    if not result_path.is_file():
        raise RuntimeError(f"the training simulation left no result, see {directory / 'training.log'}")
    result = json.loads(result_path.read_text())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1)
    return result


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: training.py PARAMETERS_JSON LANES_JSON DIRECTORY")
    print(json.dumps(run_training(*sys.argv[1:]), indent=1))
