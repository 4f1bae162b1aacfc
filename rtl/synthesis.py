#!/usr/bin/env python3
"""osc_ctrl synthesised with Yosys onto the kit's standard cells."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "osc_ctrl.sv"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class SynthesisError(Exception):
    pass


def liberty_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SynthesisError("PDK_ROOT is not set")
    path = Path(pdk_root) / LIBERTY
    if not path.is_file():
        raise SynthesisError(f"{path} is missing")
    return path


def synthesise(folder, liberty, rtl=RTL):
    # Map to typical cells, keep the one clock gate, and refuse any unmapped cell
    folder = Path(folder)
    netlist = folder / "osc_ctrl_netlist.v"
    script = folder / "osc_ctrl_synth.ys"
    script.write_text(
        f"read_liberty -lib {liberty}\n"
        f"read_slang {rtl}\n"
        "synth -top osc_ctrl -flatten\n"
        f"dfflibmap -liberty {liberty}\n"
        f"abc -liberty {liberty}\n"
        "opt_clean -purge\n"
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO\n"
        "check -assert\n"
        "select -assert-none t:$*\n"
        "select -assert-count 1 t:sg13g2_lgcp_1\n"
        f"stat -liberty {liberty}\n"
        f"write_verilog -noattr {netlist}\n"
    )
    log = folder / "osc_ctrl_synth.log"
    print("synthesis: osc_ctrl with Yosys", flush=True)

    # abc hangs where TERM is unset and TMPDIR is long, as under CI
    result = subprocess.run(["yosys", "-q", "-l", str(log), str(script)], cwd=folder,
                            env={**os.environ, "TMPDIR": "/tmp"}, capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        sys.stdout.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SynthesisError(f"Yosys failed (exit {result.returncode}), see {log}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="folder of the netlist")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        netlist = synthesise(args.out.resolve(), liberty_path())
    except SynthesisError as error:
        sys.exit(f"synthesis: {error}")
    print(f"synthesis: wrote {netlist}")


if __name__ == "__main__":
    main()
