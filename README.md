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

RESULTS_TABLE

## Running

`signoff` is a tool the project needs: it judges every figure against the specification's limits. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | the whole transistor lane at the typical corner (`CORNER=ss` or `ff` for the others), PRBS13 through the channel, several minutes |
| `make test` | the measurement scripts' pytest cases, then `signoff run signoff/nelquo.toml` |
| `make channel`, `make pad`, `make driver`, `make cmfb`, `make serializer`, `make sampler_timing` | one bench at one corner |
| `make tables` | the gm/ID and FO4 delay tables used for sizing, in `build/sizing` |

`.ci/run` installs the Python packages in `requirements.txt` and runs `make test`.
