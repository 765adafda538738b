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
schematic with estimated wire loads and junction areas; nothing is from an extracted layout
or from the model yet. The lock error comes from the plan's fallback settling run, in which
the oscillator, coil and dividers are behavioural views fitted at the corner and every other
block is the schematic; power comes from the fallback's ten reference cycles with every block
on transistors. Rows not met, and parts not built, are listed in signoff/pending.

The figures below come from one run of .ci/run on a clean clone of commit 8729766, that is
`signoff run signoff/desqo.toml` with every bench at the typical, slow and fast corners.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| lowest band at 0.55 V (GHz) | at most 3.05 | 2.839 | 2.709 | 2.971 | vco |
| highest band at 1.25 V (GHz) | at least 3.20 | 3.399 | 3.292 | 3.498 | vco |
| band overlap (% of step) | at least 30 | 194 | 98 | 237 | vco |
| DTC span (ps) | at least 720 | 1063 | 1349 | 860 | dtc |
| lock error, last 20 cycles (ps pp), fallback settling run | at most 40 | 2.23 | 3.41 | 3.58 | loop |
| power, whole IP locked (mW), ten cycles on transistors | at most 50 | 21.7 | (18.1) | (26.5) | loop |
| divider count and correction sign in the ten cycles | both right | right | right | right | loop |
| reach below vmid (MHz) | at least 22 (plan) | 31.6 | 29.5 | 31.1 | vco |
| reach above vmid (MHz) | at least 22 (plan) | 22.6 | 12.2, missed | 21.6, missed | vco |
| Kvco over vtune capacitance (MHz/V/pF) | at least 350 (plan) | 313, missed | 299, missed | 281, missed | vco |
| reach after -40 to 125 C, 1.71 V (MHz) | at least 0 | 9.6 | | | vcodrift |
| the same after a tied race (MHz) | at least 0 | 1.6 | | | vcodrift |
| pump mismatch (%) | at most 5 (plan) | 1.34 | 1.55 | 1.25 | cp |
| detector gain near zero error | 0.9 to 1.1 | 1.040 | 1.033 | 1.053 | pfd |
| flop trim below and above mid code (ps) | at least 38 | 52 / 50 | 57 / 54 | 45 / 43 | bbpd |
| divider spacing error, no mismatch (ps) | at most 3 (plan) | 0.20 | 0.31 | 0.09 | iqdiv |

The power row holds at typical alone; the slow and fast figures in brackets are from the same
runs and are not judged. The whole loop on transistors for 2.3 us would cost 132 to 232 CPU
minutes a corner on this machine (bench loopcost), so every corner takes the fallback
(datasheet, section 5). The reference spur, the I/Q row, every row of the model, the logic
and the flow are not measured yet, and the prescaler, detector, flop and bias rows that are
met at every corner are left out of the table; signoff/pending and
build/signoff/desqo/spec/table.md after a run give the whole list.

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
