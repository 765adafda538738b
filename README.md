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
4db1f24 (`signoff run signoff/desqo.toml` at typical, slow and fast; 76.2 minutes wall and
524.5 CPU minutes on 8 cores). The run of 520baef printed the same worst figures, except the
ratio step at 7.48%, in 83.9 minutes, and the run of 3b528cf, with the machine-wide run
slots, the same as 520baef in 59.7 minutes wall and 425.1 CPU minutes; that of c71d7ca
(documents only) printed the same open rows, and the same figures in the rows read, in 68.5
minutes with the machine running slower (datasheet, section 8.2). The run of 7e3604e, with
the LMS convergence probe, printed the same worst figures except LMS settling, 140.0 us at
every corner, in 69.3 minutes wall and 501.4 CPU minutes. The run of 12d4c2c, with the lock
detector that bounds the phase error and the lock run at four ratios, printed the same
worst figures except lock time, 35.7, 32.7 and 31.6 us, in 60.7 minutes wall and 438.8 CPU
minutes. Block and loop figures are
ngspice runs of the schematic with estimated wire loads; the loop's settling runs use the
fitted behavioural oscillator and dividers (datasheet, section 7). Model figures come from
the phase-domain model fed by that corner's own block runs, and the jitter figure is an
estimate. A step figure is the larger of the whole-window error against the step's size and
the differences of the natural frequency and damping fitted to the transistor and model
responses (datasheet, section 7.3). Nothing is from an extracted layout. Rows not met, and
parts not built, are listed in signoff/pending; the datasheet, section 8, gives every row
and the power of each block.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| oscillator range (GHz) | 3.05 to 3.20 covered | 2.794 to 3.357 | 2.664 to 3.249 | 2.925 to 3.446 | vco bench, schematic |
| band overlap (% of step), worst | at least 30 | | 188.6 | | vco bench, schematic |
| loop bandwidth (MHz), lowest to highest | 1.0 to 3.0 | 1.92 to 2.03 | 1.68 to 2.09 | 1.79 to 1.95 | model |
| loop peaking (dB) | at most 1.5 | 0.80 | 0.70 | 1.05 | model |
| jitter, 10 kHz to 50 MHz (ps rms) | at most 2.0 (stretch 1.5) | | 1.00 (estimate) | | model |
| fractional spur (dBc), worst ratio | at most -40 | -55.0 | -53.2 | -57.1 | model |
| reference spur (dBc) | at most -40 | -93.8 | -91.1 | -106.2 | refspur bench, schematic |
| I/Q spacing (ps) | at most 6 | | not measured | | needs the drawn divider |
| lock time (us), worst of four ratios | at most 40 | 35.7 | 32.7 | 31.6 | model with the logic, run of 12d4c2c |
| LMS settling (us) | at most 200 | 140.0 | 140.0 | 140.0 | model with the logic, run of 12d4c2c |
| power (mW) | at most 50 | 36.5 | | | loop check run, transistors |
| lock error, last 20 cycles (ps pp) | at most 40 | 2.56 | 3.09 | 2.63 | loop settling run |
| phase step, model against transistors (%) | at most 20 | 9.3 | 5.3 | 4.7 | loop bench |
| frequency step, model against transistors (%) | at most 20 | 5.8 | 7.5 | 4.7 | loop bench |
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
ngspice 45 with d_cosim, Icarus Verilog and the SKY130 PDK under $PDK_ROOT. The Python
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
| `make plots`, `make model-plots` | redraw the loop plots from the last loop run and the model plots from a parameter set |

The logic bench needs cocotb, which requirements.txt pins with the other Python packages.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit per block, desqo.spice for the top level, and behavioural/ views of the oscillator, coil and dividers for the fallback's settling run |
| benches/ | ngspice testbenches of the blocks |
| rtl/ | SystemVerilog of the logic and its unit testbench |
| desqo/ | loop bench, co-simulation helper, measurements and plots |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurements and of the co-simulation |
| doc/ | datasheet, design review, design failures and plots |
