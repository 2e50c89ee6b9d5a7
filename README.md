# PALTRA

PALTRA is a tunable band-pass filter IP for the 250 kHz carrier channel of a duty-cycled capacitive
sensor, built on SKY130 from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. It is an OTRA shadow
filter in its low-pass-controlled band-pass form. Two OTRA integrators set a 25 kHz bandwidth, and a
third OTRA feeds the low-pass output back through a 4-bit trim bank, so f0 and Q move together while
the bandwidth stays put. The bias is ready 3 us after enable, the carrier is selected within 40 us,
and in power-down the IP draws no more than leakage. The whole filter is transistor-level SPICE, held
to its specification by `signoff` over corners and mismatch.

## Block diagram

```
              Rin                        Ra || Ca              Rc
  vin ──/\/\──┐        ┌─────────┐   ┌──/\/\──┐  ┌─────────┐  ┌──/\/\──┐  ┌─────────┐
              ├─ n3 ──►│ OTRA 3  ├───┤ vsum   └─►│ OTRA 1  ├──┤  vbp   └─►│ OTRA 2  ├──┬── vlp
  vlp ─[bank R1(code)]─┤ summer  │   │        p1 │  BP     │  │        p2 │  LP     │  │
        (off strings   └─────────┘   │           └─────────┘  │           └─────────┘  │
         to vcm)  └──────── R2 ──────┘   n1 ◄── C1 || Rq ─────┘    n2 ◄──── C2 ─────────┘
                                         n1 ◄── Rb ── vlp

  ibias, pd ──► paltra_bias ──► ib1 ib2 ib3 (2 uA each), ready ──► paltra_reset_switch on C1 and C2
```

| Block | File | Contents |
|---|---|---|
| paltra | `circuit/paltra.spice` | top level: three OTRAs, bias, bank, discharge switches, filter resistors and capacitors, the lead resistor Rz1 in series with OTRA 1's Miller capacitor, balance resistors and cancellation capacitors |
| paltra_otra | `circuit/paltra_otra.spice` | revision 2: folded current-conveyor input with long sinks and a fold cascode referenced to vcm, degenerated current-differencing mirror, common-source output, replica-latched start-up boost, latched sink-bias feed, power-down clamps; drawn in `layout/paltra_otra.py` |
| paltra_bias | `circuit/paltra_bias.spice` | cascoded mirror of the 1 uA reference, power-down steering, release timer |
| paltra_bank | `circuit/paltra_bank.spice` | four-segment res_high_po trim bank R1, each string switched between `vlp` and `vcm` at its far end |
| paltra_reset_switch | `circuit/paltra_reset_switch.spice` | transmission gate that holds C1 or C2 discharged until `ready` |

The OTRA is drawn by a klayout.db script in 4851 um2, with a common-centroid input stage in isolated
p-wells and shielded, mirrored input tracks (picture in `doc/paltra_otra_layout.png`). Every filter figure below runs with the extracted OTRA in
all three positions; the bias, bank and switches are still schematics with estimated wire and well
loads. The design changes from the published circuit, the drawn cell and the design failures met so
far are in `doc/design_notes.rst`. The review findings and the runs that cover them are in
`doc/design_review.rst`.

The datasheet, `doc/datasheet.rst`, is the user guide: the pins, how you drive, wake and trim
PALTRA, the supply-to-output transfer, every row with its figure, corner and run, and the plots.

## Results

Every figure below comes from the `signoff run` of `make test` on commit fc37893: the filter's
configuration (`signoff/paltra.toml`) at the three locked corners with 30 mismatch samples for ac and
10 for thd at tt, and the crossing configuration (`signoff/crossings.toml`) at ss with low R and C at
1.62 V and -40 C (ss_lowrc_cold) and ff with high R and C at 1.98 V and 85 C (ff_highrc_hot). Each comes
from the extracted OTRA with the other blocks as schematics, and vbp carries 10 pF in parallel with
100 kOhm to vcm.

| Row | Limit | tt | ss_cold | ff_hot | ss_lowrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|
| f0 after trim at that corner, error | <= 3% | 0.196939% | 1.91281% | 1.00427% | 0.389334% | 1.90309% |
| f0 rises with code (1 = yes) | 1 | 1 | 1 | 1 | 1 | 1 |
| largest f0 step | <= 5% | 4.14161% | 4.12776% | 4.13754% | 4.11652% | 4.14486% |
| bandwidth, worst error from 25 kHz | <= 30% | 5.728% | 22.9864% | 17.6344% | 27.2708% | 28.4008% |
| bandwidth, worst deviation from code 8 | <= 10% | 0.716988% | 1.68912% | 6.1382% | 4.51965% | 1.77789% |
| codes whose operating point needed help | 0 (project) | 0 | 0 | 0 | 0 | 0 |
| supply current at 3 us, error from final | <= 5% | 0.412811% | 0.44017% | 0.390568% | 0.0606418% | 0.420222% |
| OTRA outputs from 40 us, worst deviation | <= 20 mV | 2.28666 mV | 2.23089 mV | 2.33795 mV | 2.20642 mV | 2.39757 mV |
| peak supply current after enable, over awake | <= 2 (project) | 1.26049 | 1.26056 | 1.26509 | 1.25992 | 1.23827 |
| phase margin, OTRA 1 | >= 55 deg | 95.5917 | 98.469 | 89.2715 | 89.8455 | 100.282 |
| phase margin, OTRA 2 | >= 55 deg | 80.7649 | 81.0716 | 80.772 | 79.4928 | 81.8743 |
| phase margin, OTRA 3 | >= 55 deg | 81.5195 | 82.2917 | 80.3082 | 79.6399 | 82.6254 |
| THD, 200 mVpp at vbp, code 15 | <= -40 dB | -56.3757 dB | -59.5518 dB | -52.1557 dB | -53.211 dB | -58.996 dB |
| lowest OTRA output | >= 0.45 V | 0.68565 V | 0.597091 V | 0.775195 V | 0.596587 V | 0.776072 V |
| highest OTRA output | <= 1.35 V | 1.13008 V | 1.03981 V | 1.22099 V | 1.04103 V | 1.21986 V |
| carrier over the 500 kHz tone | >= 20 dB | 24.075 dB | 24.8603 dB | 22.0029 dB | 21.3579 dB | 25.3038 dB |
| vdd to vbp at the trimmed code's f0 | <= -30 dB (project) | -33.5378 dB | -34.2299 dB | -35.7114 dB | -46.6458 dB | -28.2969 dB (unmet) |
| f0 at code 0 | <= 205 kHz at tt | 183.394 kHz | | | | |
| f0 at code 15 | >= 305 kHz at tt | 325.647 kHz | | | | |
| supply current awake | <= 300 uA at tt | 243.574 uA | | | | |
| supply current asleep | <= 1 uA at ff_hot | | | 0.00158944 uA | | |
| carrier at 40 us, error from final | <= 10% at tt | 5.80535% | | | | |
| input noise, 150 to 400 kHz | <= 200 uVrms at tt (project) | 386.107 uVrms (unmet) | | | | |
| input noise, 150 to 400 kHz (stretch) | <= 60 uVrms at tt | 386.107 uVrms (unmet) | | | | |

The bandwidth rows also run ss_cold at 85 C and ff_hot at -40 C, where the passives' temperature
coefficient adds to their corner: 27.7132% and 26.9544% against 30% (ac, same run). The ac rows of the
crossings also run at the supply end that each does not pair with, where the band is widest and
narrowest: 28.6132% at ss_lowrc_cold and 1.98 V and 28.6376% at ff_highrc_hot and 1.62 V (ac, same
run). These two are the ends of the bandwidth window. A supply ramp of 10 us with pd held low, then
enable, peaks at 1.00208 times the awake current at worst and settles the outputs within 4.25337 mV
from 40 us on (startup_ramp, same run).

| OTRA row (otra bench, each OTRA alone) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DC transresistance | >= 100 MOhm | 747.554 MOhm | 293.664 MOhm | 395.802 MOhm |
| supply current | <= 80 uA | 79.0909 uA | 78.0519 uA | 79.3739 uA |
| input level against vdd at 250 kHz | <= 0.3% (project) | 0.184824% | 0.261251% | 0.201966% |
| p-path lag | <= 1.5 ns (project) | 1.30661 ns | 1.3952 ns | 1.24679 ns |
| lag that the 10 pF and 100 kOhm load leaves after Rz1's lead | <= 1.0 ns (project) | -0.43982 ns | -1.4327 ns | 0.523133 ns |
| equivalent input current per volt of vdd, integrator (no row) | | 49.1298 nA/V | 62.0217 nA/V | 45.9944 nA/V |
| phase margin in the summer position | >= 55 deg | 77.483 | 81.6989 | 71.57 |
| sigma of alpha over the model's OTRA samples | <= 1.5% at tt (project) | 0.7384% | | |
| headroom, worst vds - vdsat (schematic) | >= 50 mV | 136.848 mV | 87.2299 mV | 78.0653 mV |

| Mismatch row (tt) | Limit | Worst sample |
|---|---|---|
| f0 after trim, 30 samples | <= 3% | 1.19152% |
| f0 rises with code, 30 samples (1 = all) | 1 | 1.0 |
| largest f0 step, 30 samples | <= 5% | 4.21206% |
| lowest / highest OTRA output, 10 samples | 0.45 to 1.35 V | 0.665859 / 1.15571 V |

Over the same 30 ac samples the bandwidth at code 8 runs from 22.9405 to 24.5128 kHz about its nominal
23.7382 kHz, -3.36% to +3.26% (ac, tt, same run), against -4.15% to +3.49% on commit 1b8e247.
The issue's aim of half that spread is not met, and the devices that move it have not yet been
looked for.

`make mismatch` ran the ac bench with 200 samples at tt on commit 08601a9, before the OTRA revision:
none failed, all 200 rose with every code and trimmed within 3%, the worst trimmed error was 2.02%
(sample 68) and the worst step 4.42% (sample 153). It has not been run on revision 2.

Two rows of `make test`, the noise stretch row and one row of `make release` are unmet and listed in
`signoff/pending` with their figures. The transfer from vdd to vbp misses -30 dB at ff_highrc_hot
(-28.2969 dB). The design review points to an imbalance of vdd-following capacitance between the
OTRA's two inputs and to the band narrowed by the load, and the otra bench now prints the
integrator's equivalent input current per volt of vdd to separate them. The input noise is 386.107
uVrms at tt against the project's 200 uVrms, after two recorded attempts on a recorded baseline, and
against the specification's 60 uVrms stretch row. `make release` (commit fc37893) finds the release
before the low-pass OTRA's sink bias settles in 55 of 81 combinations (-0.39333 us at ss_low, 27 C and
1.62 V against 0.1 us), with every OTRA bias line watched. The list also holds three aims of the
bandwidth work that are not met: a flat bandwidth over the codes with ideal OTRAs, the OTRAs' lag
balanced between the cold and hot ends, and the mismatch spread halved. The datasheet and the design
notes give the analysis of each.

The drawn OTRA has its own configuration (`signoff/otra.toml`), which signs off with zero DRC errors in
KLayout's and Magic's rules, an LVS match, a planted layout fault that LVS catches, and its phase
margin in the summer position. The cell is 77.59 by 62.52 um (4851 um2, `make layout` on commit b9b1e58), so three take 0.0146 mm2
against the 0.015 mm2 budget. A second run of the startup bench puts 1.8 pC on C1 0.1 us after the
release and prints the worst output deviation from 40 us on (15.7271 mV worst, at ss_cold,
limit 20 mV). Every unmet row and every part not yet built is listed in `signoff/pending`.

### Model

The Python model (`model/paltra_model.py`) takes its parameters from block simulations at each corner
and is held to the transistors by the command bench `model` (in `make test` on commit fc37893): the
unit resistors and capacitors, the bank at 16 codes and the extracted OTRA in its three positions, then
the filter's ac at 16 codes with the extracted OTRA.

| Row | Limit | tt | ss_cold | ff_hot | Comes from |
|---|---|---|---|---|---|
| model against transistors on f0, worst code | <= 3% | 0.507955% | 0.439891% | 0.740975% | model and extracted OTRA |
| draws of 200 that trim within 3% (stretch) | >= 99% | 100% | 100% | 100% | model |
| input noise, 150 to 400 kHz, estimate | | 438.245 uVrms | 421.076 uVrms | 437.32 uVrms | model |

The noise estimate stands beside the noise bench's `.noise` figure of 386.107 uVrms at
tt. How the model is built and where each mismatch coefficient comes from is in the design notes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vcm | input | mid-rail reference for every OTRA input, vdd/2 through the testbench's source |
| ibias | input | 1 uA reference current from the testbench, steered to vss in power-down |
| pd | input | 1 puts the IP to sleep |
| code0 to code3 | input | static CMOS trim code, code3 is the most significant bit |
| vin | input | filter input, biased at vcm |
| vbp | output | band-pass output, the product output, centre gain 6.65317 to 6.72075 dB over the codes (ac, tt, make test on commit fc37893); specified with 10 pF in parallel with 100 kOhm to vcm, and with that load only |
| vlp | output | low-pass output, brought out for test |

## Use

You need ngspice (45 is used here), the SKY130 PDK under `$PDK_ROOT` (the folder that holds
`sky130A`), Python 3 with the klayout module (`$PYTHON_EXE`, or `python3` with `klayout` from
`requirements.txt`) and the `signoff` command, the project's sign-off tool. The model and the
measurement code need numpy, the plots matplotlib, and pytest runs the measurement tests; all three
are in `requirements.txt`.

Run the main job, the ac and thd benches at typical. It prints f0 and the bandwidth at every code, the
trimmed code, the THD and the output swings:

```
make sim
```

Run the benches behind the datasheet's plots (ac, startup, supply and model at tt, ss_cold and
ff_hot, ac at the two crossing corners) and redraw the plots in `doc/` with `doc/plots.py`:

```
make datasheet
```

Plot the transfer from vdd to vbp from 10 kHz to 10 MHz at tt, ss_cold and ff_hot into
`doc/paltra_supply.png`:

```
make supply-plot
```

Draw the OTRA into `build/gds/paltra_otra.gds`, and redraw its picture:

```
make layout
make pictures
```

Run the tests and the whole sign-off on every configuration in `signoff/`:

```
make test
```

`make test` prints `signoff/pending`, runs pytest on the measurement code, draws the OTRA and then runs
`signoff run` on each configuration. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. While items stay in `signoff/pending`, the verdict is `SIGNOFF OPEN`.
The whole of `.ci/run` took 3001 s (50 min 1 s) on 8 cores in a clean clone of commit fc37893
with an empty HOME, of which the filter's configuration took 1490 s in its spec check and 325 s in its
faults and the drawn OTRA's 890 s in its spec check. That is over the specification's 30-minute aim.

To run one bench at one corner while you work:

```
signoff sim signoff/paltra.toml ac --corner ss_cold --samples 0
```

Four longer runs are kept out of CI, and their results are recorded in the design notes, the review
table and the datasheet:

| Target | Runs |
|---|---|
| `make share` | ac with transistor OTRAs and with ideal ones at tt, ss and ff with typical passives, at -40 and 85 C, and at both RC-temperature ends, then the OTRA's share of f0 and bandwidth and the ideal bandwidth's flatness over the codes |
| `make release` | the release bench over 81 combinations of process, MIM, supply and temperature |
| `make crossings` | ac, startup, sleep, stb, carrier and otra at ss_cold with 1.98 V and at ff_hot with 1.62 V |
| `make mismatch` | ac at tt with 200 fixed-seed mismatch samples, then the worst trimmed f0, the worst step, the share that trims within 3% and every failed sample (`benches/mismatch.py`) |

| Configuration | Kind | Holds |
|---|---|---|
| `signoff/paltra.toml` | models | every locked row at tt, ss_cold and ff_hot, the model bench, the OTRA budgets, the passive-temperature rows, the kick stretch row, the planted bank fault and the planted Rb fault that the model row catches |
| `signoff/crossings.toml` | models | the filter's rows, named by the project, at ss_lowrc_cold and ff_highrc_hot, and its ac rows also at ss_lowrc_cold at 1.98 V and ff_highrc_hot at 1.62 V |
| `signoff/otra.toml` | analog | the drawn OTRA: DRC, LVS, extraction, its locked phase-margin row and the planted layout fault |
| `signoff/otra_dc.toml` | models | the OTRA's headroom and reference current on the schematic, at all five corners |

`signoff/paltra.limits.toml` and `signoff/otra.limits.toml` are copies of the locked specification
limits and are never edited here.
