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
| paltra | `circuit/paltra.spice` | top level: three OTRAs, bias, bank, discharge switches, filter resistors and capacitors, balance resistors and cancellation capacitors |
| paltra_otra | `circuit/paltra_otra.spice` | folded current-conveyor input, current-differencing mirror, common-source output, power-down clamps; drawn in `layout/paltra_otra.py` |
| paltra_bias | `circuit/paltra_bias.spice` | cascoded mirror of the 1 uA reference, power-down steering, release timer |
| paltra_bank | `circuit/paltra_bank.spice` | four-segment res_high_po trim bank R1, each string switched between `vlp` and `vcm` at its far end |
| paltra_reset_switch | `circuit/paltra_reset_switch.spice` | transmission gate that holds C1 or C2 discharged until `ready` |

The OTRA is drawn by a klayout.db script with a common-centroid input stage in isolated p-wells
(picture in `doc/paltra_otra_layout.png`). Every filter figure below runs with the extracted OTRA in
all three positions; the bias, bank and switches are still schematics with estimated wire and well
loads. The design changes from the published circuit, the drawn cell and the design failures met so
far are in `doc/design_notes.rst`. The review findings and the runs that cover them are in
`doc/design_review.rst`.

The datasheet, `doc/datasheet.rst`, is the user guide: the pins, how you drive, wake and trim
PALTRA, the supply-to-output transfer, every row with its figure, corner and run, and the plots.

## Results

Every figure below comes from the `signoff run` of `make test` on commit 243d6f6: the filter's
configuration (`signoff/paltra.toml`) at the three locked corners with 30 mismatch samples for ac and
10 for thd at tt, and the crossing configuration (`signoff/crossings.toml`) at ss with low R and C at
1.62 V and -40 C (ss_lowrc_cold) and ff with high R and C at 1.98 V and 85 C (ff_highrc_hot). Each comes
from the extracted OTRA with the other blocks as schematics.

| Row | Limit | tt | ss_cold | ff_hot | ss_lowrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|
| f0 after trim, error (best code) | <= 3% | 0.18% (8) | 1.60% (13) | 1.05% (2) | 0.71% (0) | 1.91% (15) |
| f0 rises with code | monotonic | yes | yes | yes | yes | yes |
| largest f0 step | <= 5% | 4.14% | 4.13% | 4.14% | 4.12% | 4.14% |
| f0 at code 0 | <= 205 kHz at tt | 183.5 kHz | 149.1 kHz | 233.0 kHz | 251.8 kHz | 138.1 kHz |
| f0 at code 15 | >= 305 kHz at tt | 325.6 kHz | 264.7 kHz | 413.0 kHz | 445.9 kHz | 245.2 kHz |
| bandwidth, worst error from 25 kHz | <= 30% | 6.4% | 23.8% | 19.0% | 29.8% | 30.1% (unmet) |
| bandwidth, worst deviation from code 8 | <= 10% | 0.53% | 0.69% | 2.44% | 0.51% | 0.77% |
| supply current at 3 us, error from final | <= 5% | 0.40% | 0.40% | 0.38% | 0.04% | 0.41% |
| OTRA outputs from 40 us, worst deviation | <= 20 mV | 1.12 mV | 1.38 mV | 1.08 mV | 1.07 mV | 1.19 mV |
| supply current awake | <= 300 uA at tt | 245.7 uA | | | | |
| supply current asleep | <= 1 uA at ff_hot | | | 1.6 nA | | |
| phase margin, OTRA 1 / 2 / 3 | >= 55 deg | 76.5 / 78.5 / 83.2 | 78.5 / 79.5 / 84.8 | 74.7 / 77.9 / 80.9 | 74.2 / 77.2 / 81.4 | 78.9 / 79.9 / 84.4 |
| THD, 200 mVpp at vbp, code 15 | <= -40 dB | -59.1 dB | -58.9 dB | -55.4 dB | -54.7 dB | -62.0 dB |
| lowest / highest OTRA output | 0.45 to 1.35 V | 0.684 / 1.127 V | 0.596 / 1.038 V | 0.772 / 1.216 V | 0.596 / 1.038 V | 0.773 / 1.215 V |
| carrier over the 500 kHz tone | >= 20 dB | 24.1 dB | 25.4 dB | 21.8 dB | 21.2 dB | 25.7 dB |
| carrier at 40 us, error from final | <= 10% at tt | 5.9% | | | | |
| input noise, 150 to 400 kHz (stretch) | <= 60 uVrms at tt | 669 uVrms (unmet) | | | | |

| Mismatch row (tt) | Limit | Worst sample |
|---|---|---|
| f0 after trim, 30 samples | <= 3% | 1.77% |
| f0 rises with code, 30 samples | monotonic | all 30 |
| largest f0 step, 30 samples | <= 5% | 4.37% |

`make mismatch` runs the same ac bench with 200 samples at tt (the same command, started on commit
08601a9; the circuits and the ac bench are unchanged since): none failed, all 200 rise with every
code and trim within 3%, the worst trimmed error is 2.02% (sample 68) and the worst step 4.42%
(sample 153).
| lowest / highest OTRA output, 10 samples | 0.45 to 1.35 V | 0.661 / 1.195 V |

The bandwidth misses its 30% row by 0.10% at ff_highrc_hot. The project's own rows also run the ac bench
at the far temperature ends of ss_cold and ff_hot, where it misses by 0.24% (30.24% with high R and C
at 85 C) and 0.13% (30.13% with low R and C at -40 C). With ideal OTRAs the passives alone take a
bandwidth ratio of 1.835 between those ends, of the 1.857 that 17.5 to 32.5 kHz allows. The misses are
listed in `signoff/pending` with their attempts, and the design notes give the analysis.

The drawn OTRA has its own configuration (`signoff/otra.toml`), which signs off with zero DRC errors in
KLayout's and Magic's rules, an LVS match, a planted layout fault that LVS catches, and its phase
margin in the summer position: 72.3, 74.4 and 70.4 degrees at tt, ss_cold and ff_hot against 55. The
OTRA budgets are held too: transresistance of at least 100 MOhm (217 MOhm at ff_hot), at most 80 uA of
supply at tt (79.8 uA), and, on the schematic in `signoff/otra_dc.toml`, at least 50 mV of headroom
(65.4 mV at ss_cold). A second run of the startup bench puts 1.8 pC on C1 0.1 us after the release and
prints the worst output deviation from 40 us on as a stretch row (15.2 mV at ss_cold). `ready` rises
at 1.78 to 2.37 us at the three locked corners. Every unmet row and every part not yet built is listed
in `signoff/pending`.

### Model

The Python model (`model/paltra_model.py`) takes its parameters from block simulations at each corner
and is held to the transistors by the command bench `model` (`signoff sim` of `signoff/paltra.toml`,
commit 45ba697): the unit resistors and capacitors, the bank at 16 codes and the extracted OTRA in its
three positions, then the filter's ac at 16 codes with the extracted OTRA.

| Row | Limit | tt | ss_cold | ff_hot | Comes from |
|---|---|---|---|---|---|
| model against transistors on f0, worst code | <= 3% | 0.70% | 0.52% | 0.99% | model and extracted OTRA |
| draws of 200 that trim within 3% (stretch) | >= 99% | 100% | 100% | 100% | model |
| worst trimmed f0 error over the draws | | 2.06% | 2.02% | 2.08% | model |
| input noise, 150 to 400 kHz, estimate | | 666 uVrms | 699 uVrms | 628 uVrms | model |

The noise estimate stands beside the noise bench's `.noise` figure of 669 uVrms at tt (make test,
commit 243d6f6). How the model is
built and where each mismatch coefficient comes from is in the design notes.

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
| vbp | output | band-pass output, the product output, centre gain 2.17 to 2.19 over the codes (ac, tt, commit 243d6f6) |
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
The whole run takes about 32 minutes on 8 cores.

To run one bench at one corner while you work:

```
signoff sim signoff/paltra.toml ac --corner ss_cold --samples 0
```

Four longer runs are kept out of CI, and their results are recorded in the design notes, the review
table and the datasheet:

| Target | Runs |
|---|---|
| `make share` | ac with transistor OTRAs and with ideal ones at tt, ss and ff with typical passives and at -40 and 85 C, and the OTRA's share of f0 and bandwidth |
| `make release` | the release bench over 81 combinations of process, MIM, supply and temperature |
| `make crossings` | ac, startup, sleep, stb, carrier and otra at ss_cold with 1.98 V and at ff_hot with 1.62 V |
| `make mismatch` | ac at tt with 200 fixed-seed mismatch samples, then the worst trimmed f0, the worst step, the share that trims within 3% and every failed sample (`benches/mismatch.py`) |

| Configuration | Kind | Holds |
|---|---|---|
| `signoff/paltra.toml` | models | every locked row at tt, ss_cold and ff_hot, the model bench, the OTRA budgets, the passive-temperature rows, the kick stretch row, the planted bank fault and the planted Rb fault that the model row catches |
| `signoff/crossings.toml` | models | the filter's rows, named by the project, at ss_lowrc_cold and ff_highrc_hot |
| `signoff/otra.toml` | analog | the drawn OTRA: DRC, LVS, extraction, its locked phase-margin row and the planted layout fault |
| `signoff/otra_dc.toml` | models | the OTRA's headroom and reference current on the schematic, at all five corners |

`signoff/paltra.limits.toml` and `signoff/otra.limits.toml` are copies of the locked specification
limits and are never edited here.
