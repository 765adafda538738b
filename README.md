<!-- ==============================================================================
     README.md  DESQO fractional-N clock synthesiser IP
     ============================================================================== -->

# DESQO

DESQO is a fractional-N clock synthesiser IP for SKY130 at 1.8 V. From one 100 MHz reference
it makes four-phase 1.5625 GHz clocks for a block of 6.25 Gb/s quarter-rate receive lanes. An
LC oscillator at 3.05 to 3.20 GHz drives a CML divide-by-2, a TSPC 15/16 prescaler is steered
by a first-order accumulator, and a 10-bit DTC cancels the accumulator's residue on the divider
edge, so the loop keeps close to integer-N jitter. A bang-bang flop on the same edge pair is
there to trim the DTC gain by LMS. The datasheet is doc/datasheet.rst.

```
 refin > refbuf > refck -+----------------------> pfd > up/dn > cp > lpf > vtune > vco = coil
                         |                         ^ fb                           | outp/outn
                         +--> bbpd (trim) <--------+                              v
                         |      | q                |                           iqdiv > ck0 ck90 ck180 ck270
                         v      v                  |                              | ckpre
                      logic (accumulator) > code > dtc < divout < prescaler 15/16 <+
```

## Results

The table gives each figure with the run that made it. All are ngspice runs of the
schematic with estimated wire loads; nothing is from an extracted layout or from the model
yet. Rows not met, and parts not built, are listed in signoff/pending.

RESULTS_TABLE

## Use

Two commands serve.

| command | what it does |
|---|---|
| `make` | builds the logic and runs the closed loop on transistors at the typical corner |
| `make test` | builds everything from source, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending, and runs the project's own tests |

`make test` needs the tool `signoff`, the project's sign-off command, which is installed on
the design machine (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs
ngspice 45 with d_cosim, Icarus Verilog and the SKY130 PDK under $PDK_ROOT. The Python
packages are in requirements.txt; .ci/run installs them in a virtual environment.

Further targets: `make bench BENCH=vco CORNER=slow` runs one block bench at one corner,
`make loop-cost` times 100 ns of the whole loop, and `make plots` redraws the datasheet plots
from the last loop run.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit per block, desqo.spice for the top level, and behavioural/ views of the oscillator and dividers kept for the fallback run |
| benches/ | ngspice testbenches of the blocks |
| rtl/ | SystemVerilog of the logic and its unit testbench |
| desqo/ | loop bench, co-simulation helper, measurements and plots |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurements and of the co-simulation |
| doc/ | datasheet, design review, design failures and plots |
