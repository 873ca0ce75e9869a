"""Writes the small extracted netlists in this folder (generated files, committed with this script).

Each net of every pair has 5 fF to vss and 1 fF to its partner, 6 fF in all. parasitics_good.spice adds
0.1 fF from inp to nbias (inp 6.1 fF against inn 6.0, +1.65 %). parasitics_outn_heavy.spice adds 0.25 fF to
outn as well (outp 6.0 against 6.25, -4.08 %), and parasitics_fn_heavy.spice 4 fF from fn to vdd (fp 6 fF
against fn 10, -50 %).
"""

import pathlib

HERE = pathlib.Path(__file__).parent
PAIRS = ["inp inn", "outp outn", "sensep sensen", "xcmfb_tcp xcmfb_tcn", "xcmfb_bcp xcmfb_bcn", "fp fn", "sp sn",
         "xbn_fa xbn_fb", "xbp_fa xbp_fb", "bnp bnn", "pgp pgn", "bpp bpn", "ngp ngn", "xcore_rp xcore_rn",
         "xcore_dbp xcore_dbn", "xcore_dkp xcore_dkn"]


def write(name, lines):
    text = ["* ota, extracted by Magic", ".subckt ota vdd vss inp inn outp outn",
            "X0 outp inn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15"]
    (HERE / name).write_text("\n".join(text + lines + [".ends ota"]) + "\n")


def main():
    lines = []
    for pair in PAIRS:
        p, n = pair.split()
        lines += [f"Cw{len(lines)} {p} vss 5e-15", f"Cw{len(lines) + 1} {n} vss 5e-15", f"Cw{len(lines) + 2} {p} {n} 1e-15"]
    lines += [f"Cw{len(lines)} inp nbias 0.1f"]
    write("parasitics_good.spice", lines)
    write("parasitics_outn_heavy.spice", lines + [f"Cw{len(lines)} outn vss 0.25e-15"])
    write("parasitics_fn_heavy.spice", lines + [f"Cw{len(lines)} vdd fn 4e-15"])
    write("parasitics_garbled.spice", lines + [f"Cw{len(lines)} outn vss 3..1e-15"])
    write("parasitics_no_sensen.spice", [line for line in lines if "sensen" not in line])
    write("parasitics_empty.spice", [])


if __name__ == "__main__":
    main()
