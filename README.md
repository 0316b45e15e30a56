# hoimux

hoimux is a 2:1 analog multiplexer on IHP SG13G2 for the transmit path of an optical link. It
interleaves two 8-bit 20 GS/s DACs into one 40 GS/s output line, and a duty-cycle calibration runs by
itself at start-up: a detector watches the 20 GHz selector clock, and a successive-approximation
search sets a 6-bit trim DAC, which injects at the input of the clock buffer's final stage, until the
clock's duty cycle is 50%.

```
 in1p/n --[TAS1]--+                        +--[out CBS]-- outp/outn -- 50 ohm lines
                  +--[selector quad]-------+
 in2p/n --[TAS2]--+        ^               +--[dummy CBS]-- rsil dummy loads
                           | clk_selp/n
 clkp/n --[CML 1 + EF]--[CML 2]--[CML 3]--[final EF]------------+
                          ^ trim current                        |
     [6-bit trim DAC] <-- trim[5:0] -- [SAR logic] <-- cmp -- [duty-cycle detector]
                                            ^ cal_clk 625 MHz, rst_n
```

Every analog block is a hand-written SPICE subcircuit in `spice/` (npn13G2, SG13G2 MOS and SG13G2
passives), the calibration logic is SystemVerilog in `rtl/`, and the measurements are a small Python
package in `python/hoimux/`. The design is described in `doc/architecture.rst`, and the review of that
plan in `doc/design_review.rst`.

## Results

Every figure below comes from one `signoff run signoff/hoimux.toml` of this design, with the bench
named in the last column. The core (quad, cascodes, final followers and clock taps) is drawn and
simulated from its extraction, and every other block from its schematic. "Untrimmed" is the same run
before the reset release, with the trim DAC at its reset code. Where a row holds at several corners
or clock offsets, the worst value is given.

| Figure | Specification's limit | Corner | After calibration | Untrimmed | Bench |
|---|---|---|---|---|---|
| ENOB at 937.5 MHz, extracted core | at least 6.0 bit | typical / slow / fast | 7.90 / 8.01 / 7.67 bit | 6.94 / 6.72 / 6.94 bit | `whole` |
| Image at 5.3125 GHz below a 14.6875 GHz tone, clock offset -15, 0, +15 mV | at least 34 dB | worst: slow, -15 mV | 41.8 dB | 20.9 dB (slow, +15 mV) | `image` |
| Residual duty-cycle error, clock offset up to 15 mV | at most 0.6% | worst: slow, -15 mV | 0.192% | 1.77% (slow, +15 mV) | `image` |
| Detector offset, 3 sigma over 30 mismatch samples | at most 0.6% | typical / slow / fast | 0.197 / 0.168 / 0.263% | | `detector` |
| Residual plus detector offset (locked goal) | at most 0.6% | worst of each | 0.455%, met | | `image`, `detector` |
| Residual plus the root sum of squares of the detector offset and the null difference over mismatch (project goal) | at most 0.6% | worst of each | 0.536%, met | | `image`, `detector`, `clocknull` |
| Calibration settled after reset release | at most 20 ns | worst: fast, 0 mV | 15.0 ns | | `image` |
| Output swing at 937.5 MHz, full scale | at least 400 mVppd | slow | 478 mVppd | | `whole` |
| Power from every supply, output terminations included | at most 480 mW | typical | 376 mW | | `whole` |
| Model ENOB against the transistors at 937.5 MHz | within 0.4 bit | each | not built yet | | |

The same run prints the design review's figures. The clock-to-trim latency is 0.143 ns (the logic is
delayed to the budgeted 0.15 ns). The final followers' current never falls below 0.10 of its mean by
the conservative estimate from their VBE dip. The worst junctions are 1.57 V conducting VCE, 1.71 V
off VCE, 1.33 V VCE with a high-impedance base and 0.34 V base-collector forward bias, all within the
plan's limits. The drawn core passes `signoff run signoff/core.toml` with no DRC error, an LVS match,
a phase skew of -2.3 fs between the two selector clocks at the quad bases against 25 fs, and its
planted tap-length fault caught.

The rows that the run misses are listed, with their figures, in `signoff/pending`, which CI prints:
the null difference over mismatch (0.222% at the fast corner against the project's 0.15%, six
design attempts recorded) and the parts of the specification not built yet (the model, the logic
bench and the flow). `doc/mismatch.rst` records 20 whole-circuit mismatch samples at each of +15 and
-15 mV (extracted core, typical): one sample of 40 is under 34 dB after calibration (33.1 dB), and
the image at its mean plus 3 sigma is 32.0 and 32.1 dB, short of the 34 dB design target, because
the error that the detector cannot see dominates. `doc/crossed_corners.rst` records each block's
shortest testbenches at six crossed corners of the specification's ranges.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain. It runs the
benches in `benches/` at the corners and mismatch samples that the locked limits in
`signoff/hoimux.limits.toml` name, and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Using it

You need the tools of this machine (ngspice 45, Verilator, Icarus Verilog, Magic, KLayout, `signoff`)
and Python 3 with numpy and scipy, which the make targets install. Two commands do all the set-up on a
fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the cosimulation library of the calibration logic and runs the whole circuit at the typical corner, printing its figures (about 7 minutes) |
| `make test` | runs what CI runs: the measurement tests, the logic testbench, the core layout and `signoff run` on every configuration in `signoff/` |

`make pytest` and `make rtl-test` run the two test suites alone, and `make layout` draws the core into
`build/layout/core.gds`. While you design, run one bench at one corner with `signoff sim
signoff/hoimux.toml BENCH --corner typical`. Three longer records are make targets and are not run in CI:

| Command | What it does |
|---|---|
| `make mismatch` | runs `image` over 20 fixed-seed mismatch samples of the whole circuit at each of +15 and -15 mV (typical) and writes `doc/mismatch.rst` |
| `make budget` | runs the design bench `budget` over 30 samples and splits each sample's image into the part that its duty error explains and the rest |
| `make crossed` | runs each block's shortest testbenches once at six crossed corners of the specification's ranges (`benches/crossed.toml`), recorded in `doc/crossed_corners.rst` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: `tas`, `core`, `clkbuf`, `trimdac`, `detector`, `bias` and the top `hoimux` |
| `layout/` | the Magic script that draws the core, its make rules and the script that draws `doc/core_layout.png` |
| `rtl/` | the calibration search `hoimux_cal`, its `d_cosim` wrapper and its Icarus testbench |
| `benches/` | ngspice decks, the post script that measures their waveforms, the generators of the DAC stimuli and of the junction printout, and `design.toml` with the design benches that no row judges |
| `python/hoimux/` | slot-averaged spectra, duty cycle, settling, logic timing and junction extremes |
| `tests/` | tests of the measurements on synthetic waveforms whose answers are known |
| `signoff/` | the sign-off configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| `tests/faults/` | the planted faults, each a patch that the sign-off applies to a copy |
| `doc/` | the architecture, the design review, the CPU times and a note for each design failure |
