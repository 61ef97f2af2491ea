# guillo

guillo is an 8-bit, 250 kS/s algorithmic SAR ADC, hard IP in IHP SG13G2, for the housekeeping
channel of an automotive sensor interface (bridge, supply and temperature taps). Its DAC is a
serial charge divider. Two equal cap_cmim capacitors halve a reference charge once per bit, and
a switched-capacitor accumulator on a folded-cascode OTA adds or subtracts each half as the
comparator decides, so the capacitor count does not grow with resolution. A conversion takes
40 clocks of a 10 MHz CLK.

```
            DVDD 1.2 V                    |  AVDD 3.0 V to 3.6 V
                                          |
 CLK ───┬──────────────────── LevelUp ────┼──► guillo_clkgen ── phi1, phi1e, phi2, phi2e, strobe
 START ─┤                                 |                                     │
 RSTN ──┼──► guillo_seq ── acq caz share ─┼─ LevelUp ─ latch ──► guillo_core ◄──┘ ◄── VIN
 PD ────┤    (RTL)         sub dadd       |    (x5)    (x5)     divider, accumulator, OTA ◄── VREF
        │      ▲                          |                         │ OUT
 DONE ◄─┤      └──────── decision ────────┼──── guillo_comp ◄───────┘
 DOUT ◄─┘                                 |        ▲ nbias
                       PD ─── LevelUp ────┼──► guillo_bias ── nbias, pbias, VCM ◄── IBIAS, VREF
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VIN | in | analog | 0 V to 2.0 V, single-ended |
| VREF | in | analog | 2.0 V reference, charges C1 and sets VCM = 0.75 VREF |
| IBIAS | in | analog | 10 uA into a diode-connected NMOS |
| CLK | in | DVDD | 10 MHz, 40 periods a conversion |
| START | in | DVDD | sampled on CLK's rising edge; held high for back-to-back conversions |
| PD | in | DVDD | high turns off bias, OTA, comparator and VCM and drops a conversion |
| RSTN | in | DVDD | low resets the sequencer, DOUT = 0, DONE = 0 |
| DOUT[7:0] | out | DVDD | the code, updated as DONE rises |
| DONE | out | DVDD | high for one CLK period when DOUT is new |
| AVDD, DVDD, VSS | supply | | 3.0 V to 3.6 V, 1.08 V to 1.32 V, ground |

The conversion figures below hold for VIN driven from a source of 10 kohm with no capacitor on the
pin, as in every whole-circuit bench. Cs (1 pF) starts every acquisition at VSS, so the source
supplies Cs x VIN each conversion, 0.5 uA on average at 2.0 V and 250 kS/s. Behind a filter
capacitor on the pin, that current times the source resistance lowers VIN at the pin (24 mV, 3 LSB,
behind 47 kohm, by Cs x VIN x 250 kS/s x R).

The code is floor(VIN / LSB) with LSB = VREF / 256 = 7.8125 mV. After PD falls or RSTN rises
the sequencer waits 48 clocks for the bias and the OTA before it accepts START.

## Results

The figures below come from the whole sign-off run `make test` on a clean clone of a663820
(`CI=true HOME=$(mktemp -d) bash .ci/run`, 2026-12-26), which exited 0 in 51 minutes. That clone
had no copy of the shared lock beside it, so signoff printed its lock check as not applicable and
compared nothing. The run on d4c1760, with the same circuits, gave the same figures. The whole-circuit benches (conv5, offset,
settle, swing, startup) simulate the core's schematic, whose divider and OTA carry wire loads from
an extraction of the drawn core, and the block benches (divider, clkgen, pm, noise) their blocks'
schematics. settle_extracted comes from the drawn core as extracted, in
signoff/guillo_core.toml, which ended SIGNOFF PASS. The whole circuit with the extracted core in
place of the core's schematic was run only outside CI (signoff sim on the layout of 01ee2f4); its
conversion figures are in the convert_tt and code_error rows, and the step is listed in
signoff/pending as extracted_core.
signoff/guillo.toml ended SIGNOFF OPEN, with every failure on signoff/pending.

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| convert_tt | at most 1 LSB | 0 LSB on the schematic, 2 LSB on the extracted core | tt | schematic and extracted core | fails on the extracted core, 2 LSB against 1; pending |
| code_error | at most 1 LSB | 0 LSB on the schematic, 2 LSB on the extracted core, at all five corners | ss_cold to ff_hot | schematic and extracted core | fails on the extracted core, 2 LSB against 1; pending |
| conversion_clocks | 40 clocks | 40 clocks | all five | schematic | met |
| power | at most 3 mW | 2.26 mW | tt | schematic | met |
| first_transition | -1 LSB to 1 LSB, 10 samples | -0.10 LSB to -0.32 LSB over eight samples; samples 3 and 8 refused by the bench's own check | tt | schematic | open, pending |
| noise | at most 0.2 LSB rms | 0.175 LSB rms (estimate) | ff_hot | schematic | met |
| settle | at most 0.1 LSB | 0.010 LSB | ss_hot | schematic | met |
| residue_swing | at least 0 mV | 311 mV | ss_cold | schematic | met |
| ota_pm | at least 60 deg | 68.9 deg (68.9 to 71.9) | ff_cold | schematic with drawn loads | met |
| startup | at most 4 us | 1.93 us (1.83 to 1.93) | tt | schematic | met |
| settle_extracted | at most 0.1 LSB | 0.078 LSB | ss_hot | extracted core | met |
| dnl, missing_codes, sndr, model_agreement | | | | | model not built |
| logic_bench, logic_reset, flow_* | | | | | not built |

Our own rows in the same run, all from schematics:

| row | limit | figure | corner |
|---|---|---|---|
| weight_error_subtract | at most 0.15 mV | 0.118 mV | ff_hot |
| weight_error_add | at most 0.15 mV | 0.072 mV | ss_hot |
| weight_error_subtract_mismatch | at most 0.15 mV, 10 samples | 0.074 mV (sample 2) | tt |
| weight_error_add_mismatch | at most 0.15 mV, 10 samples | 0.090 mV (sample 4) | tt |
| vg_first_step | at least -0.2 V | -0.285 V, below the row at four corners, pending | ss_hot |
| strobe_early_margin, strobe_late_margin | at least 2 ns | early 6.89 ns (ff_hot), late 4.46 ns (ss_hot); over 10 samples at tt, 7.94 ns and 6.62 ns | |

The drawn core is 272,990 um2 (signoff's figure, same run). conv5 prints the largest
gate-to-drain and gate-to-source voltage of the switches on VG, C2.S and Cs.T: 3.51 V at tt,
3.21 V at ss_hot and 3.83 V at ff_hot and ff_cold. They are not yet compared with the kit's
oxide rating (pending).

## Use

```
make conv VIN=1.0     # one conversion at the typical corner, prints the code
make test             # gm/ID tables, sequencer, layout, Python tests, both signoff runs, pending list
```

Outside CI, `make crossings` runs each block's bench at the crossing corners (crossings note) and
`make top` converts three inputs near full scale at every corner.

The tests need ngspice 45 with d_cosim, Icarus Verilog, Python 3, the IHP SG13G2 kit under
$PDK_ROOT, KLayout's Python ($PYTHON_EXE) with gdstk, Magic, Netgen and `signoff`, the
project's sign-off tool, which the project needs and does not
contain. `signoff run signoff/guillo.toml` judges every row of the specification at its
corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the list in signoff/pending, which `make test` prints.

## Simulation time

A whole-circuit run costs about 53 s to 85 s of CPU a simulated microsecond on the core's
schematic (whole run on a663820). There conv5 (the 48-clock wake-up and five conversions,
25.2 us) took 1,792 s (ss_hot) to 2,147 s (ff_cold) of analysis, about 285 s to 340 s for one
4 us conversion against the 60 s aimed at, which is listed in signoff/pending. Each offset sample
simulates 9.2 us and took 483 s to 515 s. `make conv VIN=1.0` simulates the same 9.2 us, so it
should take about 9 minutes; it was not timed. The whole `make test` took 51 minutes on 8 cores
(3,036 s) in the run on a663820, against 34 minutes for the same circuits in the run on d4c1760.
Why this run was slower was not looked into. Its simulations took 18,281 s of analysis in all,
so on a CI machine with 2 cores the run would take at least 152 minutes and be cut at 120.
The settings study is in the simulation notes.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| benches/ | ngspice decks, the shared whole-circuit harness, the noise command bench, the crossing corners |
| rtl/ | the sequencer, guillo_seq.sv |
| layout/ | the gdstk script that draws guillo_core |
| python/guillo/ | gm/ID tables from ngspice sweeps, noise referral, the settings study, the crossings note, the own layout rule check |
| signoff/ | configuration, the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch that the sign-off applies to a copy |
| doc/ | design review, design failures, simulation notes, crossings, layout note and its picture |
