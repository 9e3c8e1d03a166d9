# Nelquo

Nelquo is a PAM4 transmitter slice for 2.5 GBd (5 Gb/s) in IHP SG13G2, built from the 1.2 V core devices. It drives a 100 mm differential route in an organic package from a switch die to an optical-engine chiplet, and it carries its own self-test: a monitor sampler on the pad with a 7-bit threshold DAC, a PRBS checker and a voltage-margin scan.

The data path is in transistors. Two serializer rails (C2MOS 8:4 and a quarter-rate 4:1) feed four pre-drivers and a double-current-source H-bridge with MSB and LSB segments weighted 2:1, a 100 ohm rppd back-termination, common-mode feedback to VDD/2 and a 5-bit current-steering trim DAC on each segment.

## Block diagram

```
 rail_msb[7:0]  clk312   ph0 ph90 ph180 ph270                       iref 50 uA
 rail_lsb[7:0]    |              |                                      |
      |      +----v----+   +-----v-----+                             +--v---+
      +----->| ser8to4 |-->|   mux4    | x2 rails                    | bias |
             +---------+   +-----+-----+                             +--+---+
                                 | q, qb                                |
                           +-----v------+                               |
                           | predrv x4  |                               |
                           +-----+------+                               |
                                 |                                      |
                     +-----------v--------------------------------------v--+
                     | driver: H-bridge, MSB 2 units + LSB 1 unit,         |
                     | trim DACs, CMFB to VDD/2, 2 x 50 ohm, 20 pF tap     |
                     +---------------------------+-------------------------+
 thr_code -> +---------+   +-----------+         | txp, txn
             | thr_dac |-->|  sampler  |<--------+--> pad_esd --> channel 100 mm --> pad_esd --> 100 ohm
             +---------+   | StrongARM |--> mon_dec
                           +-----------+
```

## Results

All figures below are schematic: every leaf block is simulated from its SPICE netlist in ngspice, with estimated wire loads and no layout. They come from one run of `.ci/run` (`signoff run signoff/nelquo.toml`, whole) on a clean clone of commit eea452b, which ended SIGNOFF OPEN in 22 minutes of wall time on 8 cores (earlier runs on commits 15909bd and 6639d7b, with the same circuits, gave the same figures). The lane runs 64 preamble and 128 compared PRBS13 symbols (about 410 bits simulated a corner) through the channel, with no noise, so zero errors shows that the lane carries data and proves no error rate.

| row | tt | ss | ff | limit | status |
|---|---|---|---|---|---|
| symbol errors on the 128-symbol segment (prbs_tt, prbs) | 0 | 0 | 0 | 0 | met |
| symbols and bits compared | 128, 256 | 128, 256 | 128, 256 | at least 128, 256 | met |
| smallest far-end eye, best phase, no noise (mV) | 120.1 | 120.8 | 119.2 | at least 50 at ss, extracted | met on the schematic |
| far-end eyes upper, middle, lower (mV) | 120.8, 131.0, 120.1 | 122.4, 127.1, 120.8 | 120.4, 136.1, 119.2 | | printed |
| pad common mode at symbol centre (V) | 0.590 to 0.605 | 0.561 to 0.571 | 0.618 to 0.638 | 0.55 to 0.65 | met |
| energy (pJ/bit) | 2.58 | | | at most 5.6 (stretch 4.0) | met |
| power: driver, serializer and pre-drivers, clocks, sampler and DAC, bias (mW) | 8.62, 3.11, 0.89, 0.21, 0.04 | 7.78, 2.70, 0.78, 0.18, 0.04 | 9.61, 3.58, 1.01, 0.24, 0.05 | | printed |
| monitor decisions at the zero threshold, errors | 16, 0 | 16, 0 | 16, 0 | | printed |
| monitor sampling instant from the pad UI centre (ps) | -137 | -107 | -160 | -100 to 100 (own row) | open |
| driver common mode over the four levels (V) | 0.597 | 0.566 | 0.628 | 0.55 to 0.65 | met |
| CMFB phase margin with the channel's common-mode load (deg) | 64.5 | 61.3 | 67.8 | at least 45 | met |
| RLM before trim, 16 mismatch samples a corner | 0.983 to 0.993 over all corners | | | printed | printed |
| RLM after trim | | | | at least 0.95 | open, trim algorithm not built |
| channel loss at 1.25 GHz (dB), pulse check (%) | 3.00, 0.11 | | | 2.9 to 3.1, at most 5 | met |
| pad capacitance at 1.25 GHz (fF) | 200.4 | | | 180 to 220 | met |
| serializer smallest setup or hold slack (ps), order errors | 409, 0 | 267, 0 | 478, 0 | at least 0, 0 (own rows) | met |
| monitor retiming slack, smallest edge-to-data gap (ps) | 367, 546 | 182, 442 | 299, 460 | at least 0, 400 (own rows) | met |
| sampler threshold at DAC code 64, no mismatch (mV) | -0.06 | -0.89 | -0.17 | within 3.125 (own row) | met |

The lane costs 1.07 (tt), 0.99 (ss) and 1.04 (ff) CPU seconds of ngspice per simulated bit in that run, beside the other benches (0.70 to 0.80 in the first run). Rows of the model, the logic, the flow and the calibrated sampler offset are not built yet and stand in `signoff/pending` with every other open item.

## Data order

A 32-bit word carries 16 PAM4 symbols, and `word[0]` is sent first. Symbol n is the Gray pair (`word[2n]`, `word[2n+1]`), whose first bit is the Gray MSB. The pair (g1, g0) sets the segment controls msb = g1 and lsb = g1 xor g0, so Gray 00, 01, 11 and 10 give the levels -3, -1, +1 and +3. Each word fills two clk312 cycles, and rail bit k carries the k-th symbol of its cycle on `rail_msb` and `rail_lsb`. The 8:4 captures the rails on the falling edge of clk312.

## Blocks

Each leaf block is one hand-written SPICE subcircuit in `analog/`, with the reason for every device size beside it. `analog/rail.sp` and `analog/lane.sp` join the leaves into a serializer rail and the lane. The channel and the far end are the project's own models in `channel/`.

| block | file | content |
|---|---|---|
| clkbuf | `analog/clkbuf.sp` | CMOS receiver with matched true and complement outputs, one per clock |
| ser8to4 | `analog/ser8to4.sp` | C2MOS capture of the eight rail bits on the falling edge of clk312, four 625 Mb/s outputs |
| mux4 | `analog/mux4.sp` | quarter-rate 4:1 with staggered retiming (inputs 0 and 1 on ph180 and ph270, inputs 2 and 3 through a ph180 flip-flop then ph0 and ph90) |
| predrv | `analog/predrv.sp` | gate drive for one leg of one segment, with the crossover shaped so that a source always has a path |
| driver | `analog/driver.sp` | H-bridge with PMOS sources on top and NMOS sources below, MSB as two LSB units, 5-bit trim DAC per segment, CMFB to VDD/2, 2 x 50 ohm rppd and a 20 pF tap |
| bias | `analog/bias.sp` | mirror from the 50 uA reference |
| thr_dac | `analog/thr_dac.sp` | 7-bit rppd string, 6.25 mV per code, code 64 at zero |
| sampler | `analog/sampler.sp` | StrongARM with signal and reference pairs on one tail, replica clock delay, SR latch, retiming to clk312, offset trim, calibration short |
| pad_esd | `analog/pad_esd.sp` | the kit's 2 kV ESD diodes and a MIM capacitor, 200 fF |
| channel | `channel/channel.sp` | two 50 ohm RLGC ladders with skin and dielectric branches, 100 mm, generated by `channel/fit.py` |
| far end | `channel/far_end.sp` | 100 ohm differential behind two pad_esd, no common-mode termination |

The sizes come from gm/ID and FO4 delay tables that `sizing/sweep.py` makes in ngspice at each corner.

## Running

`signoff` is a tool the project needs: it judges every figure against the specification's limits. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | the whole transistor lane at the typical corner (`CORNER=ss` or `ff` for the others), PRBS13 through the channel, several minutes |
| `make test` | the measurement scripts' pytest cases, then `signoff run signoff/nelquo.toml` |
| `make channel`, `make pad`, `make driver`, `make cmfb`, `make serializer`, `make sampler_timing` | one bench at one corner |
| `make tables` | the gm/ID and FO4 delay tables used for sizing, in `build/sizing` |

`.ci/run` installs the Python packages in `requirements.txt` and runs `make test`.

## Documents and plots

| file | content |
|---|---|
| `doc/design_review.rst` | the review findings of the plan, with the fix and the bench or part that covers each |
| `doc/lane_bringup.rst` | the lane closed on behavioural stand-ins and the transistor cells swapped in one at a time, with each step's figures |
| `doc/design_notes.rst` | design failures met while building the blocks, with cause and fix |
| `doc/channel_loss.png` | insertion loss of the channel model, made by `scripts/plot_channel.py` from an ngspice ac run |
| `doc/eye_tt.png` | far-end eye at tt (schematic) from the lane run named under Results, made by `scripts/plot_eye.py` |
| `signoff/pending` | every row and part of the specification not met or not built yet, with its reason and best figure |
