"""Writes the noise summaries and netlists for tests/test_noise.py (generated files, committed with this script).

A summary holds what the noise bench writes from ngspice's noise2 plot: one row of integrated noise in V
rms, under each device's total and its parts. The devices here are two MOSFETs (3-4-5 and 6-8-10 in
units of 10 uV, thermal-flicker-total), a resistor inside a cell (20 uV, thermal) and a bench resistor
(10 uV, thermal).
"""

import math
import pathlib

HERE = pathlib.Path(__file__).parent
NFET = "msky130_fd_pr__nfet_01v8"


def mos(path, thermal, flicker):
    name = f"onoise_total.m.{path}.{NFET}"
    return {name: math.hypot(thermal, flicker), f"{name}.id": thermal, f"{name}.1overf": flicker, f"{name}.rd": 0.0,
            f"inoise_total.m.{path}.{NFET}": 1.0}


def resistor(name, thermal):
    return {name: thermal, f"{name}_thermal": thermal, f"{name}_1overf": 0.0}


def write(name, vectors, total=None):
    vectors = dict(vectors)
    devices = [value for key, value in vectors.items()
               if key.count(".") and key.startswith("onoise_total.m.") and key.endswith(NFET)
               or key.startswith("onoise_total_r") and not key.endswith(("_thermal", "_1overf"))]
    vectors = {"onoise_total": total if total is not None else math.sqrt(sum(v * v for v in devices)),
               "inoise_total": 1.0, **vectors}
    with open(HERE / name, "w") as handle:
        handle.write(" " + " ".join(vectors) + "\n")
        handle.write(" " + " ".join(f"{value:.10e}" for value in vectors.values()) + "\n")


def main():
    others = {**resistor("onoise_total_r.xdut.xbias.xrp.rbody", 20e-6), **resistor("onoise_total_rrefp", 10e-6)}
    write("noise_summary.txt", {**mos("xdut.xota.xcore.xm1", 30e-6, 40e-6),
                                **mos("xdut.xota.xcore.xm2", 60e-6, 80e-6), **others})
    write("noise_summary_swapped.txt", {**mos("xdut.xota.xcore.xm1", 60e-6, 80e-6),
                                        **mos("xdut.xota.xcore.xm2", 30e-6, 40e-6), **others})
    # a total that the devices do not reach, and a vector of a device kind the reader does not know
    write("noise_summary_short.txt", {**mos("xdut.xota.xcore.xm1", 30e-6, 40e-6)}, total=100e-6)
    write("noise_summary_unknown.txt", {**mos("xdut.xota.xcore.xm1", 30e-6, 40e-6), "onoise_total_d1": 0.0})

    # fingers of an extracted cell: x0 and x1 are two fingers of xcore.xm1, drawn with drain and source
    # either way round, x3 is xcore.xm2, x2 is a dummy that the schematic does not have, x4 is the
    # resistor xcore.xr1 and x5 a dummy resistor
    write("noise_summary_extracted.txt", {**mos("xdut.xota.x0", 30e-6, 40e-6), **mos("xdut.xota.x1", 30e-6, 40e-6),
                                          **mos("xdut.xota.x2", 1e-6, 0.0), **mos("xdut.xota.x3", 60e-6, 80e-6),
                                          **resistor("onoise_total_r.xdut.xota.x4.r1", 15e-6),
                                          **resistor("onoise_total_r.xdut.xota.x5.r1", 2e-6)})


if __name__ == "__main__":
    main()
