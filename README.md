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

The code is floor(VIN / LSB) with LSB = VREF / 256 = 7.8125 mV. After PD falls or RSTN rises
the sequencer waits 48 clocks for the bias and the OTA before it accepts START.

## Results

We ran `make test` on a clean clone of commit c0216cf on 2026-12-25 (`signoff run
signoff/guillo.toml`, schematic netlists, every corner of the locked file). Every figure below is from that run and from the
schematic; no layout exists yet. That run ended SIGNOFF FAIL, because code_error and startup were
not yet on signoff/pending and the Python tests did not load (a missing package marker). Both are
put right in the files since, but no later whole run has finished. The swing bench's edge search
was also tightened after that run (the nearest 6 dB points on each side of OUT_az).

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| convert_tt | at most 1 LSB | 1 LSB | tt | schematic | met |
| code_error | at most 1 LSB | 5 LSB (0 to 5 over the corners) | ff_cold | schematic | missed |
| conversion_clocks | 40 clocks | 40 clocks | all five | schematic | met |
| power | at most 3 mW | 1.36 mW | tt | schematic | met |
| first_transition | -1 to 1 LSB, 10 samples | -0.97 LSB (-0.97 to -0.72) | tt | schematic | met |
| noise | at most 0.2 LSB rms | 0.158 LSB rms (estimate) | ff_hot | schematic | met |
| settle | at most 0.1 LSB | 0.378 LSB | ss_hot | schematic | missed |
| residue_swing | at least 0 mV | 130 mV | ss_cold | schematic | met |
| ota_pm | at least 60 deg | 61.6 deg (61.6 to 66.1) | ff_cold | schematic | met |
| startup | at most 4 us | 2.30 us at ss_cold, 2.03 us at ff_hot | three corners gave no value | schematic | not measured |
| dnl, missing_codes, sndr, model_agreement |  |  |  |  | model not built |
| logic_bench, logic_reset, flow_* |  |  |  |  | not built |

The divider bench, our own rows, gives a worst bit weight error of 1.49 mV (subtract, ss_hot)
and 1.27 mV (add, ff_hot) against a budget of 0.15 mV.

## Use

```
make conv VIN=1.0     # one conversion at the typical corner, prints the code
make test             # gm/ID tables, sequencer, Python tests, signoff run, pending list
```

The tests need ngspice 45 with d_cosim, Icarus Verilog, Python 3, the IHP SG13G2 kit under
$PDK_ROOT and `signoff`, the project's sign-off tool. `signoff run signoff/guillo.toml` judges
every row of the specification at its corners. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the list in signoff/pending, which `make test`
prints.

## Simulation time

One conversion of the whole circuit takes about 600 s of CPU time on one core, against the 60 s
that we aim for. We measured it with `signoff sim` of benches/conv.sp at tt (schematic, VIN =
3.5 LSB): the deck simulates 9.2 us, the 48-clock wake-up and one conversion, and took 23 min
on one core while seven other simulations shared the machine. The time goes into about 12,000
time points per microsecond. ngspice lowers the truncation-error tolerance to 1 whenever XSPICE
devices (the sequencer's bridges) are present, and we keep that value, because at 7 the
transient stopped at random on a timestep too small as the strobe detector tripped. The gap is
listed in signoff/pending. A whole `make test` took 97 minutes on 8 cores for the same reason, most of
it in conv5 at five corners (up to 70 minutes each) and the ten offset samples.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| benches/ | ngspice decks and the noise command bench |
| rtl/ | the sequencer, guillo_seq.sv |
| python/guillo/ | gm/ID tables from ngspice sweeps, noise referral |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
