"""Writes the noise summaries and netlists for tests/test_noise.py (generated files, committed with this script).

A summary holds what the noise bench writes from ngspice's noise2 plot: one row of integrated noise in V
rms, under each device's total and its parts. The devices here are two MOSFETs (3-4-5 and 6-8-10 in
units of 10 uV, thermal-flicker-total), a resistor inside a cell (20 uV, thermal) and a bench resistor
(10 uV, thermal).

The phase cases hold both of the bench's runs with a switch: in the amplify phase an OTA device (30 uV
thermal, 40 uV flicker), sw_cm's NMOS half (20 uV) whose copy reads 0.8 of 4kTR, the output short's
NMOS half without a copy (0.1 uV) and a bench resistor (10 uV); in the sampling phase the top-plate
switch (60 uV) and the input resistor (10 uV), passive, and two OTA devices (8 and 6 uV), active.
"""

import math
import pathlib

HERE = pathlib.Path(__file__).parent
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"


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


def write_row(name, values):
    """A one-row wrdata file whose first column is the plot's scale."""
    with open(HERE / name, "w") as handle:
        handle.write(" " + " ".join(values) + "\n")
        handle.write(" " + " ".join(f"{value:.10e}" for value in values.values()) + "\n")


def phase_cases():
    four_kt = 4 * 1.380649e-23 * 300.15
    amplify = {**mos("xdut.xota.xcore.xm1", 30e-6, 40e-6), **mos("xdut.xscm.xtg.xmn", 20e-6, 0.0),
               **mos("xdut.xsout.xtg.xmn", 0.1e-6, 0.0), **resistor("onoise_total_rrefp", 10e-6)}
    write("noise_phase_amplify.txt", amplify)
    write("noise_phase_amplify_unscaled.txt", {**amplify, **mos("xdut.xsout.xtg.xmn", 10e-6, 0.0)})
    sampling = {**mos("xdut.xstopp.xtg.xmp", 60e-6, 0.0), **resistor("onoise_total_rvip", 10e-6),
                **mos("xdut.xota.xcore.xm1", 8e-6, 0.0), **mos("xdut.xota.xcore.xm2", 6e-6, 0.0)}
    write("noise_phase_sampling.txt", sampling)
    write("noise_phase_sampling_loud.txt", {**sampling, **mos("xdut.xstopp.xtg.xmp", 200e-6, 0.0)})
    write_row("noise_phase_network.txt", {"onoise_total": 1e-4, "temperature_c": 27.0, "unit_capacitance_ff": 50.0,
                                          "top_parasitic_capacitance_ff": 600.0})
    write_row("noise_phase_network_garbled.txt", {"onoise_total": 1e-4, "temperature_c": 5000.0,
                                                  "unit_capacitance_ff": 50.0, "top_parasitic_capacitance_ff": 600.0})
    write_row("noise_copies_resistance.txt", {"frequency": 1.0, "r_xscm_xmn": 1000.0})
    write_row("noise_copies_resistance_extra.txt", {"frequency": 1.0, "r_xscm_xmn": 1000.0, "r_xrhn_xmn": 500.0})
    copy = f"onoise.m.xrep_xscm_xmn.xtg.xmn.{NFET}"
    density = {"frequency": 1.0, "inoise_spectrum": 1.0, copy: math.sqrt(0.8 * four_kt * 1000.0),
               f"{copy}.id": math.sqrt(0.8 * four_kt * 1000.0), f"onoise.m.xrep_xscm_xmn.xtg.xmp.{PFET}": 0.0}
    write_row("noise_copies_density.txt", density)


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


    phase_cases()


if __name__ == "__main__":
    main()
