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

RESULTS_TABLE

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
listed in signoff/pending. A whole `make test` takes well over an hour on 8 cores for the same
reason, most of it in conv5 at five corners and the ten offset samples.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| benches/ | ngspice decks and the noise command bench |
| rtl/ | the sequencer, guillo_seq.sv |
| python/guillo/ | gm/ID tables from ngspice sweeps, noise referral |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
