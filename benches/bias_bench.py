# ----------------------------------------------------------------------
# bias_bench.py   Bias start-up time from an AVDD ramp
# ----------------------------------------------------------------------
import sys

from gendramclock import ngspice, startup

import oscillator

PTAT_SINKS = [f"i(vm{sink})" for sink in "76543210"]


def main():
    corner = ngspice.corner_from_environment()
    time, traces = oscillator.bias_run(corner, corner["folder"])
    seconds = startup.startup_time(time, traces["v(avdd)"], [traces[name] for name in PTAT_SINKS])
    print(f"iptat7_ua = {traces['i(vm7)'][-1] * 1e6:.4f}")
    print(f"iztc_ua = {traces['i(vmz)'][-1] * 1e6:.4f}")
    print(f"startup_us = {seconds * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
