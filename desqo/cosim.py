# ==============================================================================
# cosim.py  frac_accum inside ngspice through d_cosim
# ==============================================================================

import operator
import os
import re
import subprocess
import tempfile
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl" / "frac_accum.sv"
TOP = "accum_cosim"
BITS = ["mc"] + [f"c{bit}" for bit in range(9, -1, -1)]


class CosimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Wrapper and netlist
# ------------------------------------------------------------------------------

WRAPPER = """\
`timescale 1ns / 1ps

module {top} (
    input  logic [{top_input}:0]  inputs,
    output logic [10:0] outputs
);

    frac_accum accum (
        .clk          (inputs[1]),
        .rst_n        (inputs[0]),
        .frac         ({frac_source}),
        .k            (16'd{k}),
        .integer_mode (1'b{integer_mode}),
        .hold_code    (10'd{hold_code}),
        .mc           (outputs[10]),
        .code         (outputs[9:0])
    );

endmodule
"""

# d_cosim hands vector bits to Icarus most significant first, so the node lists
# below run from the top input bit and outputs[10] down. With a ratio step the
# third input, inputs[2], selects the second frac word.
# The adc_bridge and d_cosim delays are 1 ps. With 10 ps in d_cosim, ngspice 45 stopped
# with "timestep too small" at the typical corner, and with 5 or 10 ps in the adc_bridge
# the Icarus shim reported time reversals at one corner or another. 1 and 2 ps ran clean
# at every corner with maximum steps from 2 to 20 ps.
NETLIST = """\
* frac_accum through d_cosim (frac {frac}, k {k_word}/64, integer mode {integer_mode}, hold code {hold_code})
.model accum_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model accum_vvp d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
.model accum_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p
aaccum_in  [{analog_in}] [{digital_in}] accum_adc
aaccum     [{digital_in}] [{digital}] accum_vvp
aaccum_out [{digital}] [{raw}] accum_dac
{buffers}
"""


def accumulator(folder, frac, k, integer_mode=False, hold_code=0, vdd="vdd", vss="vss", step_frac=None):
    """Compile frac_accum with fixed settings into folder and return the SPICE text for it.

    k is the DTC gain in LSB per ckpre period. The text reads the analog nodes refck_logic and
    rstn_logic and drives c0..c9 and mc through kit buffers supplied from the nodes vdd and vss.
    With step_frac, it also reads frac_select_logic, and frac is step_frac while that node is
    high. The bridges take their levels from the parameter vdd. ngspice must run in folder,
    because the compiled file is named relative to it.
    """
    folder = Path(folder).resolve()
    frac, hold_code, k_word = operator.index(frac), operator.index(hold_code), round(k * 64)
    if not 0 <= frac <= 0xFFFF or not 0 <= k_word <= 0xFFFF or not 0 <= hold_code <= 1023:
        raise ValueError(f"frac {frac}, k {k} or hold code {hold_code} out of range")
    if step_frac is not None:
        step_frac = operator.index(step_frac)
        if not 0 <= step_frac <= 0xFFFF:
            raise ValueError(f"step frac {step_frac} out of range")

    # Each setting gets its own files, and the compiled file is moved into place whole,
    # because runs side by side can share a folder while ngspice is loading it.
    mode = int(bool(integer_mode))
    stem = f"accum_{frac}_{k_word}_{mode}_{hold_code}"
    analog_in, digital_in = ["refck_logic", "rstn_logic"], ["accum_clk", "accum_rstn"]
    frac_source = f"16'd{frac}"
    if step_frac is not None:
        stem += f"_to_{step_frac}"
        analog_in, digital_in = ["frac_select_logic", *analog_in], ["accum_select", *digital_in]
        frac_source = f"inputs[2] ? 16'd{step_frac} : 16'd{frac}"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{stem}.vvp"
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        source = Path(scratch) / f"{stem}.sv"
        source.write_text(WRAPPER.format(top=TOP, top_input=len(digital_in) - 1, frac_source=frac_source, k=k_word,
                                          integer_mode=mode, hold_code=hold_code))
        compiled = Path(scratch) / vvp.name
        result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(compiled), str(source), str(RTL)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not compiled.is_file():
            raise CosimError(f"iverilog failed on the wrapper for {stem}:\n{result.stdout}{result.stderr}")
        os.replace(source, folder / source.name)
        os.replace(compiled, vvp)

    buffers = "\n".join(f"xbuf_{name} {name}_raw {vss} {vss} {vdd} {vdd} {name} sky130_fd_sc_hd__buf_2"
                        for name in BITS)
    # ngspice lowercases the whole sim_args path, so a folder with capitals would not open.
    # The file goes in by its own name, which is lowercase, relative to the run folder.
    if vvp.name != vvp.name.lower():
        raise ValueError(f"{vvp.name}: d_cosim would lowercase this file name")
    return NETLIST.format(frac=frac if step_frac is None else f"{frac} then {step_frac}", k_word=k_word,
                          integer_mode=mode, hold_code=hold_code, vvp=vvp.name, analog_in=" ".join(analog_in),
                          digital_in=" ".join(digital_in), digital=" ".join(f"accum_{name}" for name in BITS),
                          raw=" ".join(f"{name}_raw" for name in BITS), buffers=buffers)


# ------------------------------------------------------------------------------
# Log check
# ------------------------------------------------------------------------------

# ngspice only warns when d_cosim and the Verilog top disagree on the port count, and it
# runs on with constant outputs when Icarus cannot load its file, so the log must be read.
FAILURES = re.compile(r"mismatched XSPICE/co-simulator|Icarus shim failed|d_cosim failed|Cannot open|"
                      r"Unable to open|Top module has no ports|time reversal|in the past|"
                      r"impossible delay|queue overflow", re.I)


COSIM_MODEL = re.compile(r"^\.model\s+\S+\s+d_cosim\b.*$", re.I | re.M)
SIM_ARGS = re.compile(r'\bsim_args=\["([^"]+)"\]', re.I)


def check_files(folder, text):
    """Raise CosimError if a d_cosim model in text names a compiled file that is not in folder.

    ngspice's Icarus shim can hang at time 0 when its file cannot be opened, rather than run on
    and print the failure, so the files are looked for before ngspice is started. A d_cosim
    model whose file cannot be read from its line fails too.
    """
    names = []
    for line in COSIM_MODEL.findall(text):
        found = SIM_ARGS.search(line)
        if not found:
            raise CosimError(f"no compiled file can be read from the d_cosim model line: {line.strip()}")
        names.append(found[1])
    missing = [name for name in names if not (Path(folder) / name).is_file()]
    if missing:
        raise CosimError(f"co-simulation files missing from {folder}: {', '.join(missing)}")


def check_log(text):
    """Raise CosimError if an ngspice log shows that the co-simulation did not run as built."""
    found = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if found:
        raise CosimError("co-simulation failed:\n" + "\n".join(found[:10]))
