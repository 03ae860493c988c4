# ============================================================================
# shunt_states.py   Gain drop against a forced shunt gate and bias
# ============================================================================
# A design tool for the override's fixed states, outside sign-off: it trims
# the channel at one corner, forces vg_shunt from an ideal source and adds a
# forced current into i_adapt, and prints the carrier gain's drop under the
# no-signal state with Msh's channel conductance at each point.
#
#   PYTHONPATH=. python3 tools/shunt_states.py --corner tt
#
# Run it in a folder that holds build/.spiceinit (ngspice needs hsa mode).

import argparse

import numpy

from tatgain import bench, channel

GATES_V = numpy.arange(0.6, 1.81, 0.1)
ADAPT_UA = (0, 100, 200, 400)

FORCING = """
.param vgate=0 rgate=1e12 iadapt=0
vgate_force gate_force 0 {vgate}
rgate_force gate_force xdut.vg_shunt {rgate}
iadapt_force vdd xdut.i_adapt dc {iadapt}
"""


def main():
    parser = argparse.ArgumentParser(description="gain drop against a forced shunt gate and bias")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    corner, session = bench.start("Tatgain shunt states", FORCING, arguments.corner)
    bench.trimmed(session, corner)
    session.command("op")
    rest = bench.carrier_gain_db(session)
    print(f"corner,{arguments.corner}")
    print(f"no-signal gain,{rest:.2f} dB")
    print("i_adapt uA,vg_shunt V,drop dB,Msh gds mS")
    for adapt in ADAPT_UA:
        for gate in GATES_V:
            bench.set_params(session, vgate=f"{gate:.3f}", rgate="1m", iadapt=f"{adapt}u")
            session.command("op")
            drop = rest - bench.carrier_gain_db(session)
            conductance = 1e3 * session.scalar(channel.shunt_parameter(corner, "gds"))
            print(f"{adapt},{gate:.2f},{drop:.2f},{conductance:.2f}")


if __name__ == "__main__":
    main()
