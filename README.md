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
              │        └─────────┘   │           └─────────┘  │           └─────────┘  │
              └──────── R2 ──────────┘   n1 ◄── C1 || Rq ─────┘    n2 ◄──── C2 ─────────┘
                                         n1 ◄── Rb ── vlp

  ibias, pd ──► paltra_bias ──► ib1 ib2 ib3 (2 uA each), ready ──► paltra_reset_switch on C1 and C2
```

| Block | File | Contents |
|---|---|---|
| paltra | `circuit/paltra.spice` | top level: three OTRAs, bias, bank, discharge switches, filter resistors and capacitors |
| paltra_otra | `circuit/paltra_otra.spice` | folded current-conveyor input, current-differencing mirror, common-source output, power-down clamps |
| paltra_bias | `circuit/paltra_bias.spice` | cascoded mirror of the 1 uA reference, power-down steering, release timer |
| paltra_bank | `circuit/paltra_bank.spice` | segmented res_high_po trim bank R1 with body-switched NMOS switches |
| paltra_reset_switch | `circuit/paltra_reset_switch.spice` | transmission gate that holds C1 or C2 discharged until `ready` |

The design changes from the published circuit and the design failures met so far are in
`doc/design_notes.rst`. The review findings and the runs that cover them are in `doc/design_review.rst`.

## Results

Every figure below comes from the schematic netlist (no block is drawn yet), run by
`signoff sim signoff/paltra.toml BENCH --corner CORNER --samples 0` on commit ad1825a, except the
three start-up rows and the kick figure, which come from the startup bench on commit a5007e9, whose
circuits equal those of ad1825a. The mismatch
rows come from the `signoff run` of `make test` on commit 9daafde, whose circuits equal those of
ad1825a, with 30 samples for ac and 10 for thd at tt.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 after trim, error (best code) | <= 3% | 0.36% (8) | 0.67% (13) | 1.79% (1) |
| f0 rises with code | monotonic | yes | yes | yes |
| largest f0 step | <= 5% | 4.63% | 4.59% | 4.68% |
| f0 at code 0 | <= 205 kHz at tt | 188.0 kHz | 155.2 kHz | 234.5 kHz |
| f0 at code 15 | >= 305 kHz at tt | 320.0 kHz | 263.5 kHz | 400.3 kHz |
| bandwidth, worst error from 25 kHz | <= 30% | 6.8% | 22.9% | 20.1% |
| bandwidth, worst deviation from code 8 | <= 10% | 4.1% | 4.1% | 6.2% |
| supply current at 3 us, error from final | <= 5% | 0.42% | 0.40% | 0.46% |
| OTRA outputs from 40 us, worst deviation | <= 20 mV | 1.21 mV | 1.28 mV | 1.21 mV |
| supply current awake | <= 300 uA at tt | 245.3 uA | 238.6 uA | 249.1 uA |
| supply current asleep | <= 1 uA at ff_hot | 0.2 nA | 0.2 nA | 1.8 nA |
| phase margin, OTRA 1 / 2 / 3 | >= 55 deg | 81.3 / 80.2 / 77.9 | 82.9 / 81.8 / 84.9 | 79.9 / 78.7 / 68.0 |
| THD, 200 mVpp at vbp, code 15 | <= -40 dB | -61.9 dB | -63.9 dB | -59.6 dB |
| lowest / highest OTRA output | 0.45 to 1.35 V | 0.684 / 1.125 V | 0.594 / 1.039 V | 0.776 / 1.211 V |
| carrier over the 500 kHz tone | >= 20 dB | 23.7 dB | 25.3 dB | 21.7 dB |
| carrier at 40 us, error from final | <= 10% at tt | 5.1% | 7.8% | 1.1% |
| input noise, 150 to 400 kHz (stretch) | <= 60 uVrms at tt | 618 uVrms (unmet) | 643 uVrms | 587 uVrms |

| Mismatch row (tt) | Limit | Worst sample |
|---|---|---|
| f0 after trim, 30 samples | <= 3% | 1.99% |
| f0 rises with code, 30 samples | monotonic | all 30 |
| largest f0 step, 30 samples | <= 5% | 4.90% |
| lowest / highest OTRA output, 10 samples | 0.45 to 1.35 V | 0.663 / 1.186 V |

The project adds rows of its own. The OTRA bench holds each OTRA to its budgets: headroom of at
least 50 mV (74 mV at ss_cold), transresistance of at least 100 MOhm (213 MOhm at ff_hot) and at most
80 uA of supply at tt (79.5 uA), from the otra runs on commit ad1825a. The crossing rows run the ac bench with high R and C at 85 C and
low R and C at -40 C (f0 after trim 1.37% and 0.66%, bandwidth error 27.9% and 28.6%). A second run
of the startup bench puts 1.8 pC on C1 just after release (150 mV on the nominal 12 pF) and prints the worst output deviation from
40 us on as a stretch row (14.3 mV at ss_cold). The model rows are not built yet. Every unmet row and
every part not yet built is listed in `signoff/pending`.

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
| vbp | output | band-pass output, the product output, centre gain 2.1 to 2.2 over the codes (ac, tt, commit ad1825a) |
| vlp | output | low-pass output, brought out for test |

## Use

You need ngspice (45 is used here), the SKY130 PDK under `$PDK_ROOT` (the folder that holds
`sky130A`) and the `signoff` command, the project's sign-off tool. Python 3 with pytest runs the
measurement tests.

Run the main job, the ac and thd benches at typical. It prints f0 and the bandwidth at every code, the
trimmed code, the THD and the output swings:

```
make sim
```

Run the tests and the whole sign-off on every configuration in `signoff/`:

```
make test
```

`make test` prints `signoff/pending`, runs pytest on the measurement code and then `signoff run`. The
last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. While items stay in
`signoff/pending`, the verdict is `SIGNOFF OPEN`.

To run one bench at one corner while you work:

```
signoff sim signoff/paltra.toml ac --corner ss_cold --samples 0
```

`signoff/paltra.limits.toml` is a copy of the locked specification limits and is never edited here.
`signoff/paltra.toml` holds the cells, the benches, the project's own rows and the planted fault.
