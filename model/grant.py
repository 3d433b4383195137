import os
import sys
from pathlib import Path

from . import bench, spice


def energies(grant_log, clock_gen_log):
    """The model's energy per grant from its grant deck, and the clock_gen testbench's, in pJ."""
    printed = spice.figures(grant_log)
    bench.settled(printed)
    model = printed["drive_energy_pj"] + printed["stage_energy_pj"]
    reference = spice.printed(clock_gen_log, ("energy_pj",))["energy_pj"]
    return {"grant_energy_pj": model, "bench_grant_energy_pj": reference,
            "grant_energy_error_pj": abs(model - reference)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # both decks at once
    grant = spice.start(spice.assemble(bench.DECKS / "grant.sp", header, netlist, bench.ROOT), folder, "grant")
    reference = spice.start(spice.assemble(bench.ROOT / "benches" / "clock_gen.sp", header, netlist, bench.ROOT),
                            folder, "clock_gen")
    try:
        figures = energies(spice.finish(grant), spice.finish(reference))
    finally:
        for process in (grant, reference):
            if process.poll() is None:
                process.kill()
                process.wait()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, KeyError) as error:
        print(f"model_grant bench failed: {error}", file=sys.stderr)
        sys.exit(1)
