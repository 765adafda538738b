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

The table gives the specification's rows from one run of .ci/run on a clean clone of commit
aca0214 (`signoff run signoff/desqo.toml` at typical, slow and fast; 94.1 minutes wall and
720.3 CPU minutes on 8 cores, over the 75 minutes that the run is held to and 25.9 minutes
short of CI's 120, so ci_time is in signoff/pending; the run of 97dcbec, before the drawn
divider's fingers were merged in the loop, model and spur benches, printed the same figures
in 114.1 minutes and 783.6 CPU minutes). The divide-by-2 and its phase buffers (iqdiv) are
drawn in Magic (layout/iqdiv.tcl) and signed off by signoff/iqdiv.toml (DRC clean in KLayout
and Magic, LVS match, SIGNOFF PASS in the same run); every bench that holds the divider
simulates its extracted netlist (wire capacitance only; the loop, model and spur benches
with each device's parallel fingers as one device with a multiplier). Every other block is
an ngspice run of its schematic with estimated wire loads, so signoff prints "on the
schematic" for every row. The loop's settling runs use the fitted behavioural oscillator and
dividers (datasheet, section 7). Model figures come from the phase-domain model fed by that
corner's own block runs, and the jitter figure is an estimate. A step figure is the larger
of the whole-window error against the step's size and the differences of the natural
frequency and damping fitted to the transistor and model responses (datasheet, section 7.3).
Rows not met, and parts not built, are listed in signoff/pending; the datasheet, section 8,
gives every row and the power of each block, and section 4.1 the drawn divider's figures
beside its schematic's.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| oscillator range (GHz) | 3.05 to 3.20 covered | 2.779 to 3.330 | 2.650 to 3.224 | 2.908 to 3.419 | vco bench, extracted divider as the load |
| band overlap (% of step), worst | at least 30 | | 189.3 | | vco bench, extracted divider as the load |
| loop bandwidth (MHz), lowest to highest | 1.0 to 3.0 | 1.91 to 2.00 | 1.40 to 2.06 | 1.76 to 1.94 | model |
| loop peaking (dB) | at most 1.5 | 0.79 | 0.79 | 1.07 | model |
| jitter, 10 kHz to 50 MHz (ps rms) | at most 2.0 (stretch 1.5) | | 0.99 (estimate) | | model |
| fractional spur (dBc), worst ratio | at most -40 | -55.0 | -53.2 | -57.1 | model |
| reference spur (dBc) | at most -40 | -93.8 | -91.1 | -106.3 | refspur bench |
| I/Q spacing (ps), worst of 20 mismatch samples | at most 6 | | 3.54 | | iq bench, extracted divider (schematic 2.70) |
| I/Q spacing without mismatch (ps) | at most 6 | 0.152 | 0.210 | 0.142 | iqdiv bench, extracted divider |
| lock time (us), worst of four ratios | at most 40 | 35.4 | 31.7 | 33.7 | model with the logic |
| LMS settling (us) | at most 200 | 140.0 | 140.0 | 160.0 | model with the logic |
| power (mW) | at most 50 | 37.6 | | | loop check run, transistors, extracted divider |
| lock error, last 20 cycles (ps pp) | at most 40 | 2.36 | 2.55 | 4.89 | loop settling run |
| phase step, model against transistors (%) | at most 20 | 6.3 | 4.7 | 3.8 | loop bench |
| frequency step, model against transistors (%) | at most 20 | 4.6 | 6.6 | 4.7 | loop bench |
| logic bench failures | 0 | 0 of 572, two listed misses | | | RTL with the model |
| unknown outputs after reset | 0 | 0 | | | Icarus |

## Use

Two commands serve.

| command | what it does |
|---|---|
| `make` | builds the logic and runs the loop bench at the typical corner: presets, the fallback's settling run and its ten transistor cycles |
| `make test` | builds everything from source, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending, and runs the project's own tests |

`make test` needs the tool `signoff`, the project's sign-off command, which is installed on
the design machine (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs
ngspice 45 with d_cosim, Icarus Verilog, Magic and the SKY130 PDK under $PDK_ROOT. The Python
packages are in requirements.txt; .ci/run installs them in a virtual environment.

Further targets are listed below. The two sweeps run outside CI, and their last results are
committed in sweeps/ with the commit that made them.

| target | what it does |
|---|---|
| `make bench BENCH=model CORNER=slow` | runs one bench at one corner |
| `make lint` | Verilator and Yosys read the logic and must print no warning (part of `make test`) |
| `make unit`, `make reset-test` | the logic's own Icarus testbenches and its reset test |
| `make loop-cost` | times 100 ns of the whole loop on transistors (benches/loopcost.toml) |
| `make dtc-every-code` | sweeps all 1024 DTC codes at each corner into sweeps/dtc_every_code.csv |
| `make crossings` | runs each block's shortest bench at the crossing corners into sweeps/crossings.txt |
| `make layout`, `make layout-picture` | draws the divider with Magic into build/layout/iqdiv.gds (part of `make test`), and redraws doc/img/iqdiv_layout.png from it with the klayout module of $PYTHON_EXE |
| `make plots`, `make model-plots` | redraw the loop plots from the last loop run and the model plots from a parameter set |

The logic bench needs cocotb, which requirements.txt pins with the other Python packages.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit per block, desqo.spice for the top level, and behavioural/ views of the oscillator, coil and dividers for the fallback's settling run |
| layout/ | the Magic script that draws the divider, and the picture's generator |
| benches/ | ngspice testbenches of the blocks |
| rtl/ | SystemVerilog of the logic and its unit testbench |
| desqo/ | loop bench, co-simulation helper, measurements and plots |
| signoff/ | sign-off configurations (desqo.toml for the IP, iqdiv.toml for the drawn divider), locked limits and the pending list |
| tests/ | tests of the measurements, of the co-simulation and of the ports between the logic and the top level |
| doc/ | datasheet, design review, design failures and plots |
