# ============================================================================
# step_resolution.py   The -50 to -20 dBm step at several longest time steps
# ============================================================================
# A design tool, outside sign-off: it runs the step of tatgain/step.py on the
# channel at one corner with a given number of time steps a carrier period,
# and prints the CPU, the time points and the step's figures, so that the
# resolution in step.STEPS_PER_PERIOD can be weighed against CPU. ngspice
# holds one session a process, so each resolution is a run of its own.
#
#   PYTHONPATH=. python3 tools/step_resolution.py --corner tt 40
#   PYTHONPATH=. python3 tools/step_resolution.py --corner tt 25
#
# Run it in a folder that holds build/.spiceinit (ngspice needs hsa mode).

import argparse
import time

from tatgain import bench, step


def figures(corner_name, steps):
    step.STEPS_PER_PERIOD = steps
    corner, session = bench.start(f"Tatgain step at {steps} steps a period", step.HOLD, corner_name)
    bench.trimmed(session, corner)
    session.command("op")
    started = time.process_time()
    settled = step.run(session)
    return {"cpu_s": time.process_time() - started, "points": len(settled.time),
            "gain_weak_db": settled.gain_weak_db, "gain_strong_db": settled.final_db,
            "backoff_db": settled.gain_weak_db - settled.final_db, "settle_us": settled.settle_us,
            "filter_settled_mv": 1e3 * settled.settled_filter}


def main():
    parser = argparse.ArgumentParser(description="the step at several longest time steps")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("steps", type=int, help="time steps a carrier period")
    arguments = parser.parse_args()
    found = figures(arguments.corner, arguments.steps)
    print("corner,steps a period," + ",".join(found))
    print(f"{arguments.corner},{arguments.steps}," + ",".join(f"{value:.4f}" for value in found.values()))


if __name__ == "__main__":
    main()
