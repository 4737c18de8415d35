"""Figures that the benches compute from what ngspice wrote: python3 -m eista.post KIND FILE..."""

import argparse
import sys

from . import dnl, interface, overshoot, rxlaw, thd
from .records import RecordError, read_columns


def _thd(arguments):
    time, value = read_columns(arguments.files[0])
    print(f"thd_dbc = {thd.thd_dbc(time, value, arguments.frequency, arguments.periods):.4f}")


def _rx(arguments):
    # columns: code, bias and R_x of conveyor 1, bias and R_x of conveyor 2
    code, bias1, rx1, bias2, rx2 = read_columns(arguments.files[0], columns=5)
    for bias, resistance in ((bias1, rx1), (bias2, rx2)):
        print(f"rx_exponent = {rxlaw.exponent(bias, resistance):.5f}")


def _overshoot(arguments):
    for path in arguments.files:
        time, value = read_columns(path)
        print(f"overshoot_pct = {overshoot.overshoot_pct(time, value, arguments.step_time):.4f}")


def _dnl(arguments):
    # columns: code, current into iref, ib1, ib2
    code, reference, output1, output2 = read_columns(arguments.files[0], columns=4)
    departure, step, output = dnl.worst_step(code, reference, (output1, output2))
    print(f"dnl_lsb = {departure:.5f}")
    print(f"dnl_code = {step}")
    print(f"dnl_output = {output + 1}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eista.post")
    kinds = parser.add_subparsers(dest="kind", required=True)
    one = kinds.add_parser("thd")
    one.add_argument("files", nargs=1)
    one.add_argument("--frequency", type=float, default=100e3)
    one.add_argument("--periods", type=int, default=5)
    one.set_defaults(run=_thd)
    one = kinds.add_parser("rx")
    one.add_argument("files", nargs=1)
    one.set_defaults(run=_rx)
    one = kinds.add_parser("overshoot")
    one.add_argument("files", nargs="+")
    one.add_argument("--step-time", type=float, required=True)
    one.set_defaults(run=_overshoot)
    one = kinds.add_parser("dnl")
    one.add_argument("files", nargs=1)
    one.set_defaults(run=_dnl)
    one = kinds.add_parser("range")
    one.add_argument("files", nargs=1)
    one.set_defaults(run=interface.print_range)
    one = kinds.add_parser("pins")
    one.add_argument("--code", nargs="+", required=True)
    one.add_argument("--refsel", nargs="+", required=True)
    one.add_argument("--pd", nargs="+", required=True)
    one.set_defaults(run=interface.print_pins)
    one = kinds.add_parser("iref")
    one.add_argument("files", nargs=1)
    one.add_argument("--current", type=float, default=10e-6)
    one.set_defaults(run=interface.print_iref)
    one = kinds.add_parser("load")
    one.add_argument("files", nargs=1)
    one.set_defaults(run=interface.print_load)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
