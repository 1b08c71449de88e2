# Hubiq datasheet

Hubiq is a trimmed second-order low-pass filter with a 1.00 MHz corner and Q = 0.707, for IHP
SG13G2 at 1.08 to 1.32 V and -40 to 105 C. It sits between an inductor-current sense amplifier
and a telemetry ADC with a 2 pF input. Two DTMOS current differencing buffered amplifiers (CDBAs),
six rppd resistors and two 5-bit cap_cmim banks make the filter, and a constant-gm bias feeds it.
A production tester trims it once. It raises test_en_in, the filter oscillates near its corner,
the tester counts the oscillation for 1 ms and writes one code to both banks. After trim the
corner holds within 5% of 1.00 MHz over supply, temperature and process.

The IP comes as two cells. hubiq is the analog filter. hubiq_ctrl is its digital front, which
registers the pins on the chip clock and drives the filter's switches and banks from flops.

## Pins

| pin | cell | direction | function |
|---|---|---|---|
| vdd, vss | both | supply | 1.08 to 1.32 V |
| vcm | hubiq | input | 0.70 V reference, which must source up to 10 uA (below) |
| vin | hubiq | input | signal, 0.70 V common mode, from a source of 1 kOhm or less |
| vout | hubiq | output | filtered signal, drives up to 2 pF |
| clk | hubiq_ctrl | input | chip clock, up to 50 MHz |
| rst_n | hubiq_ctrl | input | asynchronous reset, active low, to low-pass with code 11 |
| trim_in[4:0] | hubiq_ctrl | input | trim code, synchronous to clk |
| mode_in | hubiq_ctrl | input | 0 low-pass, 1 band-pass, synchronous to clk |
| test_en_in | hubiq_ctrl | input | oscillation test mode, asynchronous |

hubiq_ctrl's outputs s1 to s4 and trim[4:0] connect to the ports of the same names on hubiq and
nowhere else. doc/ctrl.md describes the logic.

## Modes

| mode | mode_in | test_en_in | response at vout |
|---|---|---|---|
| low-pass | 0 | 0 | vin low-passed, DC gain 0 dB |
| band-pass | 1 | 0 | vin band-passed around f0, peak gain 0 dB |
| test | any | 1 | oscillation near f0, 0.2 to 0.3 Vpp about the output's DC level |

test_en_in passes a two-flop synchroniser. On entry the input switch and the damping switch S3
open on the third clock edge after test_en_in rises, and S4 closes one clock later, so S3 and S4
are never closed together. Exit runs the same way in reverse. In test mode the input is
disconnected, R4b moves from CDBA2's N input to its P input, and a transconductor adds enough
negative damping to give Q near -8. The oscillation reaches 100 mVpp within a few microseconds
and is limited softly in the transconductor, so its frequency stays a fixed fraction
K = 0.951 of the low-pass f0. On exit the oscillation decays with the normal Q.

## VCM source

VCM supplies the replica followers of both CDBAs, 5.6 uA at tt and up to 9.5 uA at ff_hot. Drive
it from a reference with at most 1 kOhm of output resistance and about 10 pF of decoupling; the
benches use exactly that, which costs under 10 mV. A weak divider is not enough. For example, a
50 kOhm divider let VCM fall to 0.46 V at tt in a trial run, and f0 fell to 0.65 MHz.

## Trim

Each bank is C(code) = C_f + code C_u, with C_f = 7.237 pF and C_u = 0.2352 pF at the Z nodes,
so f0 falls from about 1.38 MHz at code 0 to 0.69 MHz at code 31, and one step moves f0 by 1.6
to 3.2%. The tester runs this procedure at 27 C and 1.20 V (hubiq/tester.py is the same code
that the model and the trim bench run):

1. Reset, or write code 11, and raise test_en_in. Wait 100 us.
2. Count the rising crossings of vout through its own mean (an AC-coupled counter input) over a
   1.000 ms gate. Call the count N.
3. Compute C_needed = C(11) N / (1000 K) and code = round((C_needed - C_f) / C_u). A part that
   needs a code outside 0 to 31 is rejected.
4. Write the code and count again. The part passes if N / (1000 K) is within 3% of 1.00 MHz.
5. Drop test_en_in.

For example, a part whose RC product runs 10% high oscillates at about 0.864 MHz at code 11,
counts 864, and gets code 7. One whose RC runs 10% low counts about 1057 and gets code 16.

## Electrical characteristics

The tables come from the last full sign-off runs named in the README. Each figure is the worst
over the corners tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff,
1.32 V, 105 C, fast passives), over the supply and temperature points that its row runs, and over
ten fixed-seed mismatch samples where the row asks for them. The typical value is tt without
mismatch. "Transistors, extracted core" means the whole filter in ngspice with hubiq_cdba
extracted from its layout and the bias, banks, resistors and router as schematics; signoff calls
such a run schematic because not every cell is drawn. Model figures come from hubiq/model.py with
parameters from block benches at the same corner. Stretch rows are printed and gate nothing.

<!-- table hubiq -->
<!-- end table -->

The drawn core, hubiq_cdba alone, extracted from its layout:

<!-- table hubiq_core -->
<!-- end table -->

## Curves

![Low-pass response at every trim code](plots/lp_codes.png)

![Trimmed f0 over supply and temperature](plots/trimmed_f0.png)

![Test-mode start](plots/test_start.png)

![Test-mode entry and exit](plots/mode.png)

![Output noise density](plots/noise.png)

![Layout of hubiq_cdba](plots/hubiq_cdba_layout.png)

`make datasheet` writes the tables and plots from the runs in build/signoff (tools/datasheet_table.py,
tools/plot_datasheet.py) after `make test`, and the layout plot from the GDS that
layout/hubiq_cdba.py draws.
