# Nelquo

Nelquo is a PAM4 transmitter slice for 2.5 GBd (5 Gb/s) in IHP SG13G2, built from the 1.2 V core devices. It drives a 100 mm differential route in an organic package from a switch die to an optical-engine chiplet, and it tests itself: a monitor sampler on the pad with a 7-bit threshold DAC, a PRBS13 checker, an offset loop, a level trim loop and a 128-code voltage-margin scan, all run by a bring-up sequencer in the logic.

The data path is in transistors. Two serializer rails (C2MOS 8:4 and a quarter-rate 4:1) feed four pre-drivers and a double-current-source H-bridge with MSB and LSB segments weighted 2:1, a 100 ohm rppd back-termination, common-mode feedback to VDD/2 and a 5-bit current-steering trim DAC on each segment. The logic is synthesisable SystemVerilog on clk312, and a bit-by-bit Python model of the lane stands for the transistors in the logic's self-test, the margin scan and the error-rate estimate.

## Block diagram

```
 word[31:0]      clk312        ph0 ph90 ph180 ph270                      iref 50 uA
     |             |                 |                                       |
 +---v-------------v---+ rail_msb +--v------+    +---------+              +--v---+
 | logic on clk312     |--------->| ser8to4 |--->|  mux4   | x2 rails     | bias |
 | gearbox, prbs13,    | rail_lsb +---------+    +----+----+              +--+---+
 | checker, loops,     |                              | q, qb                |
 | scan, sequencer,    |                        +-----v------+               |
 | registers           |                        | predrv x4  |               |
 +--+--------------^---+                        +-----+------+               |
    | trims, codes | mon_dec[1:0]                     |                      |
    |              |                +-----------------v----------------------v--+
    |              |                | driver: H-bridge, MSB 2 units + LSB 1 unit, |
    |              |                | trim DACs, CMFB to VDD/2, 2 x 50 ohm, 20 pF |
    |              |                +----------------------+----------------------+
 +--v------+   +---+-------+                               | txp, txn
 | thr_dac |-->|  sampler  |<------------------------------+--> pad_esd --> channel 100 mm --> pad_esd --> 100 ohm
 +---------+   +-----------+
```

## Results

Every row of `signoff/nelquo.toml`, with its figure at each corner, its limit, its label and its status, is in the datasheet (`doc/datasheet.md`), which `make datasheet` builds from the last signoff run. Commit 31405ae is the release candidate, not a release, because `signoff/pending` still holds parts of the specification that are not built (`strongarm`, `ffe`) and rows not done (`sampler_trim_settle`, `ci_time`). The datasheet is built from the `signoff run signoff/nelquo.toml` of a clean-clone `.ci/run` at that commit, whose rows took 1,394 s of wall time on 8 cores. Its verdict is `SIGNOFF OPEN`: 78 of 80 rows were met, `logic_bench` stands out of reach with the three recorded attempts that the locked limits name (`doc/attempts/`), and `dac_far_threshold` has no figure, because the DAC step bench withholds it while its searches start before the DAC's common mode has settled. Every figure equals that of the run at 7e122c8, and the commits after 31405ae change only documents.

In the run at 31405ae the lane carried the 128-symbol PRBS13 segment with 0 errors at tt, ss and ff through the package model, with far-end eyes of 114.0, 108.6 and 120.4 mV (extracted), 2.20 pJ/bit at tt, the pad common mode from 0.564 to 0.629 V, and RLM in the standard form after trim of 0.972, 0.991 and 0.964 at the pad and 0.970, 0.986 and 0.959 at the far end. The largest rail ripple at the die was 17.5 mV (vdd_ser at ff) and die ground moved 23.4 mV at ff, against 24 mV (extracted). The model's far-end eyes agree with the extracted lane's within 6.7 %. The sampler's residual offset after calibration is at most 4.5 mV over 16 mismatch samples at each corner (schematic) on the repaired offset bench, which waits for the pad pass gates before it searches (design notes, offset bench deciding before the pass gates were on). The model's far-end bathtub has its best phase at 230 to 235 ps, where the estimate is 1e-97 to 1e-107 with 2 mV rms noise and 5 ps rms jitter assumed, and it is 224 to 226 ps wide at 1e-12. The lane has no noise, so zero errors over its 256 compared bits shows that the lane carries data and proves no error rate. `startup_settle` is timed from the first data, which the start-up bench sends after 2 us with the H-bridge dead, counted from the end of its 1 us supply ramp. A longer dead time gives a longer settle.

The lane sends 208 symbols (a 64-symbol preamble, the segment and a 16-symbol tail) and starts its transistor run beside its block runs and the self-test, with the codes of `benches/lane_codes.toml`, which the self-test found again at every corner. Its transistor runs took 456 (tt), 330 (ss) and 652 (ff) CPU seconds of ngspice in that run, and the bench at ff took 652 s of wall time against its 40-minute time-out (design notes, lane bench time at ff). The 200 mm route of the FFE mode loses 6.01 dB at 1.25 GHz (row route200_loss), and no lane runs on it yet.

The drawn driver settles its outer levels faster than the schematic did (0.985 of their dc value at symbol centre against 0.970 at ff, driver bench, extracted against schematic), so its lsb unit is 1.5 % over an msb unit where the schematic's was 3 % over (design notes, RLM after trim at ff on the extracted driver). The level loop reads the levels at the monitor's instant, 48 ps before the UI centre at ff, where the outer levels are less settled, so at ff it leaves RLM 0.964 at the centre, where the driver bench's levels at code 16 stand at 0.988 to 0.999 over 16 mismatch samples (extracted, run at 31405ae). The driver bench trims at the same instant, and its printed stretch row of 0.98 is missed at ff (0.966 to 0.994 over 16 mismatch samples), which stands in `signoff/pending` as `monitor:instant_ff`.

The threshold DAC's string runs from the supply, so the loop's targets move by 5 % with it (285 mV at ss, 315 mV at ff): the trims end at 8/8 at ss and 21/27 at ff (the self-test on the model in the run at 31405ae). A string fed from iref through rppd would move them by 9 % with the resistor corners instead (design notes, threshold DAC).

The drawn driver itself is judged by `signoff/driver.toml`: zero DRC errors, an LVS match and 48,823 um^2 (162.3 x 300.8 um) with 1,867 fF of extracted wiring in the clean-clone CI run of 85f6d0b. The decoupling adds 57,384 um^2 of device area with half again for its layout (schematic devices, not drawn), and the logic 90,950 um^2 in 4,902 cells (OpenROAD, routed, the run at 31405ae).

## Data order

A 32-bit word carries 16 PAM4 symbols, and `word[0]` is sent first. Symbol n is the Gray pair (`word[2n]`, `word[2n+1]`), whose first bit is the Gray MSB. The pair (g1, g0) sets the segment controls msb = g1 and lsb = g1 xor g0, so Gray 00, 01, 11 and 10 give the levels -3, -1, +1 and +3. Each word fills two clk312 cycles, and rail bit k carries the k-th symbol of its cycle on `rail_msb` and `rail_lsb`. The 8:4 captures the rails on the falling edge of clk312. ph0 rises with every edge of clk312 within 50 ps, and ph90, ph180 and ph270 follow it by 400, 800 and 1,200 ps.

The PRBS13 is the customary one for x^13 + x^12 + x^2 + x + 1, b[n] = b[n-1] xor b[n-2] xor b[n-12] xor b[n-13]. After thirteen ones its next sixteen bits are 0110110110111100.

## Logic

The logic is in `rtl/`, one module a file, with `nelquo_logic` at the top. It runs on clk312 alone, with the word rate as the enable `word_en`. `doc/logic.rst` describes the checker, the loops, the scan and their testbench.

### Ports

| port | width | direction | description |
|---|---|---|---|
| `clk312` | 1 | in | 312.5 MHz clock of the logic and the 8:4 stages |
| `rst_n` | 1 | in | reset, asserted low, released synchronously |
| `word` | 32 | in | parallel data, taken at the end of the cycle that `word_en` marks |
| `word_en` | 1 | out | high every second `clk312` cycle |
| `reg_addr` | 6 | in | register address |
| `reg_wdata` | 16 | in | write data, taken on the rising edge while `reg_wr` is high |
| `reg_wr` | 1 | in | write strobe |
| `reg_rdata` | 16 | out | read data of the address presented in the cycle before |
| `rail_msb`, `rail_lsb` | 8, 8 | out | serializer rails, launched on the rising edge and captured by the 8:4 on the falling edge |
| `trim_msb`, `trim_lsb` | 5, 5 | out | segment trim codes, 16 at reset, about 1 % of the segment a code |
| `thr_code` | 7 | out | threshold DAC code, code 64 at 0 mV, 6.25 mV a code |
| `ofs_trim` | 6 | out | sampler offset trim, two's complement, -32 to 31 |
| `mon_phase` | 2 | out | sampler phase k, deciding positions k and k+4 of each cycle |
| `cal_en` | 1 | out | shorts the sampler inputs for offset calibration |
| `mon_dec` | 2 | in | decisions of positions k (bit 0) and k+4 (bit 1), launched by the falling edge of `clk312` |

### Registers

The bus is synchronous to `clk312`. A write takes `reg_wdata` on the rising edge at which `reg_wr` is high, and `reg_rdata` shows the register at `reg_addr` one cycle after the address. Every write is ignored while the self-test runs, the start bit included, because the settings are in use; a self-test can be cut short only by reset. Unused bits read 0, and unused addresses read 0.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | control | rw | 0x0002 | bit 0 start (write 1 to start the self-test, reads 0), bit 1 send PRBS13 in mission mode (0 sends `word`) |
| 0x01 | status | r | 0x0000 | bit 0 busy, bit 1 finished, bit 2 passed (finished with no flag), bits 6:4 step at which the self-test is or stopped, bits 9:8 phase at which the lock step is or stopped |
| 0x02 | flags | r | 0x0000 | bit 0 offset out of range, bit 1 lock time-out, bit 2 check error, bit 3 trim at range end, bit 4 levels collapsed or out of order, bit 5 eye closed, bit 6 step time-out, all held until the next start |
| 0x03 | trim | rw | 0x1010 | bits 4:0 `trim_msb` and bits 12:8 `trim_lsb`, loaded by the level loop |
| 0x04 | offset | rw | 0x0000 | bits 5:0 `ofs_trim`, loaded by the offset loop |
| 0x05 | threshold | rw | 0x0040 | bits 6:0 `thr_code` outside the self-test |
| 0x06 | phase | rw | 0x0000 | bits 1:0 `mon_phase` of the level loop, the scan and mission mode |
| 0x07 | latency | rw | 0x4444 | four 4-bit latencies in `clk312` cycles, phase 0 in bits 3:0, reset from `LATENCY_PH0` to `LATENCY_PH3` |
| 0x08 | dwell | rw | 0x0800 | scan measurement a code in word clocks (2,048), where 0 counts as 1 |
| 0x09 | words low | r | 0x0000 | bits 15:0 of the word clocks of the last self-test |
| 0x0A | words high | r | 0x0000 | bits 23:16 of the word clocks of the last self-test |
| 0x0B | lower eye | r | 0x0000 | bits 6:0 first clean code, bits 14:8 last clean code, bit 15 clean code found |
| 0x0C | middle eye | r | 0x0000 | as the lower eye |
| 0x0D | upper eye | r | 0x0000 | as the lower eye |
| 0x0E | outer flips | r | 0x0000 | last flip of level +3 (bits 5:0) and of level -3 (bits 13:8), `ofs_trim` codes |
| 0x0F | inner flips | r | 0x0000 | last flip of level +1 (bits 5:0) and of level -1 (bits 13:8) |
| 0x10 | PRBS seed | rw | 0x1FFF | bits 12:0, a write restarts the generator and a zero seed is not taken |
| 0x3F | identity | r | 0x4E51 |  |

### Bring-up sequence

A write of 1 to control bit 0 starts the self-test. The sequencer runs the steps below in order, and each step counts its own time in word clocks. The counts in the table are those of the RTL, measured by the self-test word counter (registers 0x09 and 0x0A) in the cocotb bench. A step that stops with a flag, or overruns its count by an eighth, ends the self-test. The flag stays in the flags register, the codes found so far stay in their registers, and the logic returns to mission mode with `cal_en` low and the rails running.

| step | content | word clocks | time-out |
|---|---|---|---|
| offset calibration | `cal_en` high, `thr_code` 64, six steps of 128 measure, the first after 192 settle and the others after 16 | 1,040 | 1,170 |
| checker lock | at each of the four phases: 192 settle, lock within 240 at code 64, then 192 settle and 112 measure at codes 96 and 32 | 4,160 | 4,680 |
| level trim | 8 passes of an outer and an inner search, 5 steps each, two flips a step, each flip 6 steps of 64 measure, the first after 192 settle and the others after 16, and one word clock to register the result | 104,961 | 118,080 |
| margin scan | 128 codes of the dwell (2,048), the first after 192 settle and the others after 48 | 268,432 | 301,986 |
| total |  | 378,593 |  |

The threshold DAC's string needs up to 672 ns to come within half a code after a move of 96 codes (DAC step bench at b51f344, schematic, ss at 105 C), and up to 191 ns after the scan's one-code step (the same bench before the pass-gate copies of the sampler), so every step that moves `thr_code` far waits 192 word clocks (1,228.8 ns) before it measures, and each further scan code waits 48 (307.2 ns). Both are `THR_SETTLE_WORDS` and `SCAN_SETTLE_WORDS` in `rtl/nelquo_pkg.sv`.

## Blocks

Each leaf block is one hand-written SPICE subcircuit in `analog/`, with the reason for every device size beside it. `analog/rail.sp` and `analog/lane.sp` join the leaves into a serializer rail and the lane. The channel and the far end are the project's own models in `channel/`. The driver is drawn (`layout/driver.py`), and every bench that holds it simulates its extraction; the other blocks are schematic, simulated with estimated wire loads.

| block | file | content | drawn |
|---|---|---|---|
| clkbuf | `analog/clkbuf.sp` | CMOS receiver with matched true and complement outputs, one per clock | no |
| ser8to4 | `analog/ser8to4.sp` | C2MOS capture of the eight rail bits on the falling edge of clk312, four 625 Mb/s outputs | no |
| mux4 | `analog/mux4.sp` | quarter-rate 4:1 with staggered retiming (inputs 0 and 1 on ph180 and ph270, inputs 2 and 3 through a ph180 flip-flop then ph0 and ph90) | no |
| predrv | `analog/predrv.sp` | gate drive for one leg of one segment, with the crossover shaped so that a source always has a path | no |
| driver | `analog/driver.sp` | H-bridge with PMOS sources on top and NMOS sources below, MSB as two units and the LSB unit 3 % stronger than one of them, 5-bit trim DAC per segment, CMFB to VDD/2, 2 x 50 ohm rppd, a 20 pF tap and MIM capacitors that neutralise the sources' gate-drain overlap | yes, `layout/driver.py`, DRC and LVS clean |
| bias | `analog/bias.sp` | mirror from the 50 uA reference | no |
| thr_dac | `analog/thr_dac.sp` | 7-bit rppd string, 6.25 mV per code, code 64 at zero, within half a code 672 ns after a move of 96 codes at ss and 105 C (the logic waits 1,228.8 ns) | no |
| sampler | `analog/sampler.sp` | double-tail comparator on the pads and the DAC, clocked through a replica of the select gate, mux and pre-driver and a current-starved half-UI delay, two decisions a clk312 cycle retimed to its falling edge, 6-bit offset trim, calibration short | no |
| pad_esd | `analog/pad_esd.sp` | the kit's 2 kV ESD diodes and a MIM capacitor, 200 fF | no |
| decap | `analog/decap.sp` | NMOS gate capacitors on every rail, each half straight on the rail and half behind an rsil resistor that damps the package resonance, sized from each rail's measured current pulses | no |
| channel | `channel/channel.sp`, `channel/channel_200mm.sp` | two 50 ohm RLGC ladders with skin and dielectric branches, generated by `channel/fit.py`. The 100 mm route loses 3.00 dB at 1.25 GHz, and the 200 mm route (the same line with twice the sections) loses 6.01 dB (channel bench, `signoff sim signoff/nelquo.toml channel --corner tt` at f2ab483, model of the route). No lane bench uses the 200 mm route yet. | no, a model |
| far end | `channel/far_end.sp` | 100 ohm differential behind two pad_esd, no common-mode termination | no, a model |

The sizes come from gm/ID and FO4 delay tables that `sizing/sweep.py` makes in ngspice at each corner.

The lane bench feeds every rail and the die ground from the board through an assumed package model of 0.5 nH in series with 0.1 ohm each (`PACKAGE_INDUCTANCE` and `PACKAGE_RESISTANCE` in `benches/lane.py`). The far end's termination and the channel's reference stay on board ground. The other benches feed their blocks from ideal supplies, so only the lane sees the package, and its own rows hold each rail's peak-to-peak ripple at the die, and the die ground's against board ground, to 24 mV (2 % of the supply) at every corner. Each supply must rise to its value in 10 ns or longer: the decap's thin-oxide gates sit straight on the rails, and a 1 ns ramp at ff rings them to 1.83 V through the package, past the kit's 1.65 V (design notes, gate-oxide stress on the decoupling).

### The drawn driver

`layout/driver.py` draws the driver with gdstk, from the kit's transistor, rppd and cap_cmim PCells (made through the klayout module) placed and wired by the script; `doc/driver_layout.png` shows it. It is symmetric about the pad axis, with txp on the left and txn on the right:

- PMOS source array: eight rows of 10 um fingers, a dummy row at top and bottom and the MSB, LSB, MSB, MSB, LSB, MSB rows between them, so that the MSB's four rows and the LSB's two share one centroid; two dummy fingers end every row. Well ties run between every two rows.
- NMOS source array: eighteen rows, the MSB's eight rows, the LSB's four and four rows of trim units in the order D M L M A1 M L M A2 B2 M L M B1 M L M D. Each trim code's units are split in two halves, A and B, mirrored about the array's centre, so every segment and every trim bit has its centroid there.
- H-bridge: one row of MSB switches and one of LSB switches on each supply side, each switch mirrored about the axis, with the LSB gate-load dummies on the axis side and txp and txn in 3.8 um Metal3 buses at equal distance from it.
- Straps from the kit's DC current density (tech LEF: 1 mA/um in Metal1, 2 mA/um in Metal2 to Metal5, 0.4 mA a via cut): 1.5 um Metal2 straps for the 1.05 mA of a PMOS row, 1.7 and 2.4 um Metal2 on an MSB switch's source and drain for its 2.1 mA average (4.2 mA for half the symbols), 3.8 um Metal3 for the 6.3 mA peak of txp and txn, 3 um Metal3 rails on each side for the 3.15 mA of a side, and via arrays of at least three cuts a milliampere; the reason stands beside each width in the script.
- The back-termination is two rppd 10 x 1.65 um beside the txp and txn buses; the centre tap is four 5 pF cap_cmim to vss, the neutralising capacitors are four cap_cmim between the arrays, and the vdd/2 divider is two rppd 1 x 77 um beside the common-mode amplifier.
- Ports are labelled on metal in the top cell, in the schematic's order.

`signoff/driver.toml` checks it: zero DRC errors in the kit's deck, an LVS match, and capacitance-only extraction. Magic writes a transistor a finger, so `layout/merge_fingers.py` joins each transistor's fingers again (43 transistors for 1,552 fingers, every extracted capacitor kept), and that netlist is the one that signoff matches against the schematic and that every bench holding the driver simulates. In the clean-clone CI run of 85f6d0b (`signoff run signoff/driver.toml`, extracted) the driver measures `driver.area_um2` = 48,823 um^2 (162.3 x 300.8 um) with `driver.wiring_fF` = 1,867 fF of extracted wiring capacitance, of which 83 and 86 fF on txp and txn, 309 and 166 fF on the PMOS segment nodes and 249 and 142 fF on the NMOS ones; the schematic carried 30 fF a pad and 20 fF a segment node as estimates.

## Deviations from the specification

The monitor sampler is a double-tail comparator, where the specification asks for a StrongARM. In a StrongARM the integrating nodes start one PMOS threshold above ground, and before the cross-coupled pair and the output stage switch, the input current must lift them by about Vtn + |Vtp|. At ss, 1.14 V and -40 C an operating point of one 2/0.13 um device of each kind (ngspice, not kept) gives Vtn = 0.519 V and |Vtp| = 0.520 V, so the sum is 1.04 V of the 1.14 V supply and leaves 0.10 V of headroom. The StrongARM gave no decision there within its 0.8 ns evaluation window (outputs at 0.61 and 0.34 V). Wider tail, input and cross-coupled devices with a sharper clock brought it to 0.6 ns at ss and 105 C but not to a decision when cold, and input pairs of 10, 15 and 20 um made it slower, because their drains add as much capacitance on the integrating nodes as they add current (design notes, monitor sampler). The double-tail's first stage integrates from ground and its latch starts from vdd on its own tail, so no NMOS and PMOS thresholds stack on one node, and it decides in 0.34 to 0.43 ns at ss and -40 C. Two StrongARMs of another structure were tried on a comparator-alone bench (`make strongarm`, schematic, design notes, monitor sampler). One whose pads reach an nmos pair through sampling capacitors, with the gates lifted to about 0.79 V, decided at ss, 1.14 V and -40 C, but its flips at codes 16 and 112 lay 62.3 mV beyond the DAC at ff, because the capacitive divider's gain on the pads (0.58 to 0.76) moves with the corner while the DAC's pair sees the DAC directly. The other, `analog/strongarm.sp`, keeps both pairs behind like pass gates, puts its pmos pairs and latch in a well forward-biased by about 0.36 V and resets its integrating nodes to about one pmos threshold above vss. It follows the DAC within 0.70 mV at ff and decides there in 219 ps, but at ss, 1.14 V and -40 C it leaves +-2 mV undecided, because its latch regenerates from about 0.55 V, where both kinds of device sit near threshold. The product keeps the double-tail, and the deviation stands in `signoff/pending` under `strongarm`, so no release is cut while it stands.

## Model

`model/` is a symbol-rate model of the lane from the rail bytes to the far end and the monitor's decisions. The pad voltage is a sum of each segment's measured pad step response, the far-end voltage is that convolved with the channel's impulse response, and the sampler compares the pad at its sampling instant with the DAC's transfer, its offset and its trim. Its parameters come from short ngspice runs of the blocks at the same corner (`model/blocks.py`), with the levels taken as the lane sends them. `doc/model.rst` gives the equations and the block runs. An error rate from the model is an estimate, and it states the Gaussian noise and jitter it assumes (2 mV and 5 ps rms, independent). The jitter is integrated over the interpolated far-end waveform at every phase, which gives the far-end bathtub and its best phase. RLM is the level separation mismatch ratio of IEEE 802.3, Clause 120D.3.1.2, computed by one function (`measure.levels.rlm`) for every RLM figure.

## Running

`signoff` is a tool the project needs: it judges every figure against the specification's limits. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make test` | the measurement scripts' pytest cases, then `make gds`, then `signoff run` on `signoff/nelquo.toml` and on `signoff/driver.toml`, each whole; each run leaves `run_record.json` (the commit and whether the tree was clean, taken before the run) in `build/signoff/NAME` |
| `make gds` | draws the driver (`layout/driver.py`, GDS in `build/gds`), extracts it through `signoff extract` and joins each transistor's fingers (`layout/merge_fingers.py`) into the netlist that the benches simulate |
| `make layout` | `make gds`, then DRC, LVS and extraction of the driver (`signoff run signoff/driver.toml --only drc,lvs,pex`), then the lane on the extracted driver at one corner (`CORNER=ss`) |
| `make layout-plot` | `doc/driver_layout.png` from the drawn GDS |
| `make lane` | the whole transistor lane driven by the logic's rails and codes at the typical corner (`CORNER=ss` or `ff` for the others), beside the block runs and the logic's self-test on the model, about 20 minutes at ff; it starts with the codes of `benches/lane_codes.toml` and runs again after the self-test where that finds others, and then prints `codes_tabled = 0`, which fails the row `lane_codes_tabled` |
| `make lane-codes` | `benches/lane_codes.toml` from the lane runs of the last signoff run (`RUN=folder` for another), with the commit of its `run_record.json`, after a change that moves the codes; it refuses a run made from a changed tree |
| `make trim` | the logic's loops under cocotb on the model at one corner, with every case of `doc/logic.rst`, and the training trace |
| `make logic` | the logic bench: the same cases at tt and the reset test |
| `make scan` | the threshold scan on the model against a transistor pad eye, and the margin-scan plot |
| `make model-params` | block runs at tt, ss and ff, written to `tests/cases/model_*.json` for `make trim` and the logic bench |
| `make flow` | the logic through the kit's stock OpenROAD flow for ihp-sg13g2 (`flow/run.sh`) to a routed block in `build/flow` |
| `make channel`, `make pad`, `make driver`, `make cmfb`, `make serializer`, `make sampler_timing`, `make dac_step` | one bench at one corner |
| `make sampler-known-offset` | the sampler bench without mismatch at the ss_cold crossing (`KNOWN_AT=tt`, `ss` or `ff` for the others), run again with -6 mV added at the pads (`KNOWN_OFFSET_MV`) from the end of calibration; it fails unless the residual moves by +6 mV within one step of its 1 mV grid, outside CI. `KNOWN_WAIT=1` runs both with the bench's first wait of one sample, which must fail |
| `make strongarm` | the StrongARM candidate of `analog/strongarm.sp` alone, at ss, 1.14 V, -40 C, at ff, 1.26 V, 105 C and at tt, with a stand-in for the DAC (ideal levels behind 96 kohm and 1 pF) and 16 mismatch samples, into `build/strongarm`, outside CI; it fails where the comparator leaves a step undecided or decides wrong, which this candidate does at ss and -40 C and at the far codes at tt |
| `make crossing BENCH=name CROSSING=ss_cold` | one bench at one crossing of `corners/crossings.toml` (also `ff_hot_low`, `ff_wcs`, `ss_bcs`), outside CI |
| `make tables` | the gm/ID and FO4 delay tables used for sizing, in `build/sizing` |
| `make bathtub` | the model bench at one corner and its far-end bathtub plot |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run` of `signoff/nelquo.toml` (after `make test` or `make release`), named by the commit in the run's `run_record.json`; a run from a tree with uncommitted changes is refused unless `DIRTY=1`, which names it as such |
| `make release` | `signoff run signoff/nelquo.toml --release`, the release bars, where nothing may be open, with its `run_record.json` |

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, check that the benches catch a designer's slip:

| fault | configuration | slip | must fail |
|---|---|---|---|
| `cmfb_mirror` | `signoff/nelquo.toml` | the CMFB mirror's diode on the output side, in the layout script and the schematic alike | `cmfb_gain` |
| `lsb_source_fingers` | `signoff/nelquo.toml` | NMOS LSB source rows drawn with 34 fingers for 45, in the layout script and the schematic alike | `selftest_pass` (the self-test on the model stops with its trim flag) |
| `gearbox_swap` | `signoff/nelquo.toml` | symbols 2 and 3 of every cycle exchanged in the gearbox | `gearbox_failures` (the logic bench's gearbox check: words in, rail bytes out, in symbol order) |
| `trim_track_bus` | `signoff/driver.toml` | each trim half's drain track on the bus of its track index instead of its own net's | `lvs` |

`.ci/run` installs the Python packages in `requirements.txt` (numpy, pytest, matplotlib, cocotb, gdstk and klayout) and runs `make test`. It then builds the datasheet from that run into `build/datasheet` under the commit that the committed `doc/datasheet.md` names, and fails if a file that a run reads (every tracked file but those of `NOT_SIMULATED` in `scripts/datasheet.py`) changed since that commit, or if the text differs.

## Documents and plots

| file | content |
|---|---|
| `doc/datasheet.md` | the datasheet, generated by `scripts/datasheet.py` (`make datasheet`) from the last signoff run, with its plots beside it |
| `doc/design_review.rst` | the review findings of the plan and of the landed lane, with the fix and the bench or part that covers each |
| `doc/logic.rst` | the logic's checker, loops, scan and testbench, with the bench results |
| `doc/model.rst` | the model's equations, block runs and benches |
| `doc/corners.rst` | each block's shortest bench at the crossings of process, supply, temperature and passives |
| `doc/lane_bringup.rst` | the lane closed on behavioural stand-ins and the transistor cells swapped in one at a time |
| `doc/design_notes.rst` | design failures met while building the blocks, with cause and fix |
| `doc/channel_loss.png` | insertion loss of both channel routes (model), made by `scripts/plot_channel.py` from ngspice ac runs |
| `doc/eye_tt.png`, `doc/eye_ss.png`, `doc/eye_ff.png` | far-end eyes at each corner (extracted), made by `scripts/plot_eye.py` from the signoff run's lane runs |
| `doc/bathtub.png` | the far-end bathtub of the model at each corner, made by `scripts/plot_bathtub.py` from the signoff run's model runs |
| `doc/training_trace.png` | the self-test's codes against word clocks (model), made by `scripts/plot_training.py` from the signoff run's logic bench |
| `doc/margin_scan.png` | the margin scan on the model at each corner, made by `scripts/plot_scan.py` from the signoff run's model runs |
| `doc/driver_layout.png` | the drawn driver, made by `scripts/plot_layout.py` from the GDS of `layout/driver.py` (`make layout-plot`) |
| `signoff/pending` | every row and part of the specification not met or not built yet, with its reason and best figure |
