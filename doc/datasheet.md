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
| clk | hubiq_ctrl | input | host chip's clock, 50 MHz at most |
| rst_n | hubiq_ctrl | input | reset, active low, asserted asynchronously; opens every switch and sets code 11 |
| trim_in[4:0] | hubiq_ctrl | input | trim code, synchronous to clk |
| mode_in | hubiq_ctrl | input | 0 low-pass, 1 band-pass, synchronous to clk |
| test_en_in | hubiq_ctrl | input | oscillation test mode, asynchronous; must be tied or pulled low when unused |

hubiq_ctrl's outputs s1 to s4 and trim[4:0] connect to the ports of the same names on hubiq and
nowhere else. doc/ctrl.md describes the logic.

## Clock, reset and logic pins

clk comes from the host chip's clock tree, since the IP has no clock source of its own. It may run
at any frequency up to 50 MHz, which is the frequency that the logic is timed at, and it may be
stopped. rst_n may fall at any time and opens every switch at once. It is released through a
two-flop synchroniser, and the normal routing closes six clock edges after rst_n rises.

trim_in and mode_in are synchronous to clk and must meet setup and hold at the clock's edges, as
from a register of the host on the same clock. A host that drives them from another clock must
synchronise them first. test_en_in is asynchronous and passes a synchroniser of its own. A
floating test_en_in can start the oscillation, so when test mode is not used it must be tied low
or pulled low. Every input must be driven. An unknown trim_in or mode_in bit passes to the trim
code or to the input switches.

The chip must place at least 100 pF of decoupling between vdd and vss beside hubiq_ctrl (decap
cells or MIM capacitors). It is not part of the IP. The benches that run the logic model it as
one 100 pF capacitor behind the package's 1 Ohm.

## Modes

| mode | mode_in | test_en_in | response at vout |
|---|---|---|---|
| low-pass | 0 | 0 | vin low-passed, DC gain 0 dB |
| band-pass | 1 | 0 | vin band-passed around f0, peak gain 0 dB |
| test | any | 1 | oscillation near f0, 0.2 to 0.3 Vpp about the output's DC level |

test_en_in passes a two-flop synchroniser. On entry the input switch and the damping switch S3
open on the third clock edge after test_en_in rises, and S4 closes four clocks later (80 ns at
50 MHz), so S3 and S4 are never closed together. Exit runs the same way in reverse, and so does a
reset in test mode, which opens S4 at once. In test mode the input is
disconnected, R4b moves from CDBA2's N input to its P input, and a transconductor adds negative
damping that outweighs the resistors' positive damping. The oscillation reaches 100 mVpp within 6 us in every run of
the last sign-off (4 us from test_en_in at the pin under hubiq_ctrl) and is limited softly in the
transconductor. At code 11 its frequency is K = 0.944 times the low-pass f0. K rises with the
code, so it is lower at code 0 and higher at code 31. On exit the oscillation decays with the
normal Q.

The clock may run or stop during test mode. With clk running at 2 MHz through twenty settled
periods, K is 0.94430 at tt, 0.053% from the design K, against 0.042% from the osc bench with the
clock stopped (the mode bench's clocked pass, doc/ctrl.md; transistors, drawn core extracted).
With clk at 50 MHz all through (`make mode_full`, once at tt) K is 0.94523, 0.15% from the design K.
At code 11 and the sign-off corners K stays within 0.17% of its design value. Where slow devices
meet low-valued passives or fast devices meet high-valued ones, it moves further: 1.00% at ss_cold_bcs
and 1.03% at ff_hot_wcs (osc bench, `make crossings` at 4a2799b, doc/crossings.md), just past the
1% that our row k_spread holds at the sign-off corners.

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
3. Compute C_needed = C(11) N / (1000 K) and code = floor((C_needed - C_f) / C_u + 1/2), so a
   half rounds up, and clamp the code to 0 to 31. A count of zero fails the part here.
4. Write the code and count again. The part passes if N / (1000 K) is within 2% of 1.00 MHz.
5. Drop test_en_in.

K is 0.9438 at code 11, where the first count is taken. Because K rises with the code, the
recount of step 4 reads a part at a low code lower, and one at a high code higher, than it
lands. The 2% window is a guard band, narrower than the 3% that the yield counts. The
trimmed_f0 row allows 5% over supply and temperature, and the drift terms of that budget
(temperature 1.6%, K 0.5%, CDBA 0.5%, supply 0.3%) leave about 2% for the trim itself. A part whose
code needs no clamping lands within half a step of an ideal bank (at most 1.6%, at code 0), so the
window mostly decides parts at or near an end of the bank. In the model at ff_hot two of the 31
stress parts (RC 0.70 to 1.30) were refused (doc/model.md).

For example, a part whose RC product runs 10% high oscillates at about 0.864 MHz at code 11,
counts 863, and gets code 7. One whose RC runs 10% low counts about 1055 and gets code 16. A part
that needs code -0.55 gets code 0 and lands 1.8% low, but its recount reads beyond 2% and it is
refused, as is one that needs -0.9 and lands 2.9% low at code 0. At the other end a part that needs
31.8 lands 1.3% high at code 31, and its recount refuses it too.

## Supply rejection

Hubiq shares its supply with a switching converter, so the gain from vdd to vout matters from
tens of kHz to a few MHz. Below f0 the loop turns any current that the supply drives into CDBA1's
Z node into vout through R3. Each CDBA's P copy therefore has two cascodes under its PMOS mirror,
and the decaps of the PMOS gate biases return to vdd. The table gives the low-pass gain from vdd
to vout at code 11, from the psrr bench on the whole filter with the extracted core, in the
sign-off run at commit 40aa93c. Near f0 the
filter rejects only about 31 dB, so ripple near 1 MHz must be filtered on the supply.

| corner | 10 kHz | 100 kHz | 1 MHz | 3 MHz | unit |
|---|---|---|---|---|---|
| tt | -50.5 | -48.3 | -30.8 | -27.8 | dB |
| ss_cold | -48.9 | -47.2 | -31.4 | -28.0 | dB |
| ff_hot | -46.2 | -45.3 | -30.9 | -27.1 | dB |

The table holds at the sign-off corners. At 1.08 V and 105 C the rejection below 100 kHz falls
short of 40 dB, and near f0 it is poorer than the table shows.

## Electrical characteristics

The tables come from the last full sign-off runs, at commit 40aa93c, named in the README. Each figure is the worst
over the corners tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff,
1.32 V, 105 C, fast passives), over the supply and temperature points that its row runs, and over
ten fixed-seed mismatch samples where the row asks for them. The typical value is tt without
mismatch at the nominal point, and a dash marks a row that has no such run (it runs at other
points or over samples only). "Transistors, extracted core" means the whole filter in ngspice with hubiq_cdba
extracted from its layout and the bias, banks, resistors and router as schematics; signoff calls
such a run schematic because not every cell is drawn. Model figures come from hubiq/model.py with
parameters from block benches at the same corner. Stretch rows are printed and gate nothing.

<!-- table hubiq -->
| row | about | limit | typical (tt) | worst | where | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| main_tt | Low-pass f0 at the nominal trim code, typical corner (design centre) | at least 950000, at most 1050000 | 1.008e+06 | 1.008e+06 | tt | Hz | transistors, extracted core | met on the schematic |
| main_corners | Low-pass attenuation at 10 MHz against 10 kHz, nominal code | at least 30 | 40.1 | 36.54 | ff_hot | dB | transistors, extracted core | met on the schematic |
| trimmed_f0 | Low-pass f0 error with the code that the tester procedure picks at 27 C, at each supply and temperature | at most 5 | - | 1.722 | ss_cold temp=105 vdd=1.08 | % | transistors, extracted core | met on the schematic |
| trimmed_f0_mc | Trimmed low-pass f0 error over mismatch | at most 5 | - | 1.099 | tt sample 1 | % | transistors, extracted core | met on the schematic |
| lp_q | Worst low-pass Q error against 0.707 over all 32 trim codes | at most 15 | 3.373 | 3.808 | ss_cold | % | transistors, extracted core | met on the schematic |
| lp_q_mc | Worst low-pass Q error over all trim codes, over mismatch | at most 15 | - | 5.498 | tt sample 2 | % | transistors, extracted core | met on the schematic |
| trim_span_fast | f0 at trim code 0 (least C): covers RC 30% above nominal | at least 1300000 | 1.367e+06 | 1.367e+06 | tt | Hz | transistors, extracted core | met on the schematic |
| trim_span_slow | f0 at trim code 31 (most C): covers RC 30% below nominal | at most 700000 | 6.814e+05 | 6.814e+05 | tt | Hz | transistors, extracted core | met on the schematic |
| thd | THD at 100 kHz for a 200 mVpp low-pass output | at most -40 | -57.15 | -47.6 | ss_cold | dBc | transistors, extracted core | met on the schematic |
| osc_start | Test mode: time from enable until the oscillation reaches 100 mVpp | at most 40 | 1.47 | 2.276 | ss_cold | us | transistors, extracted core | met on the schematic |
| osc_start_mc | Test-mode start-up time over mismatch, at every corner | at most 40 | - | 2.935 | ss_cold sample 9 | us | transistors, extracted core | met on the schematic |
| bulk_current | Total DTMOS bulk current at 105 C as a share of supply current | at most 2 | - | 0.1648 | ss_cold temp=105 | % | transistors, extracted core | met on the schematic |
| supply_current | Supply current at typical | at most 500 | 398.3 | 398.3 | tt | uA | transistors, extracted core | met on the schematic |
| router_ron | Largest router switch resistance as a share of the resistor that it carries, slow and cold | at most 1 | - | 0.8103 | ss_cold | % | transistors, extracted core | met on the schematic |
| stability | Low-pass step response overshoot (the biquad loop is stable and damped) | at most 10 | 4.633 | 4.633 | tt | % | transistors, extracted core | met on the schematic |
| cdba_loop | Phase margin of the worst local feedback loop inside a CDBA (input cells and buffer) | at least 45 | 60.19 | 58.64 | ff_hot | deg | transistors, extracted core | met on the schematic |
| bias_startup | Beta-multiplier start-up: supply settled to bias current within 5% of final | at most 20 | 0.0419 | 1.488 | ss_cold | us | transistors, extracted core | met on the schematic |
| model_yield | Model: share of 200 samples within 3% of 1.00 MHz at 27 C after one trim pass | at least 99 | 100 | 100 | tt | % | model | met on the schematic |
| model_match | Model against transistors: trimmed low-pass f0 difference | at most 2 | 0.2085 | 0.4236 | ss_cold | % | model | met on the schematic |
| ctrl_bench | Control logic: failures of its self-checking bench and reset test (Icarus) | at most 0 | 0 | 0 | tt |  | RTL (Icarus) | met |
| ctrl_setup | Control logic: worst setup slack at the flow's slow and fast corners, 5% derate | at least 0 | 14.74 | 14.74 | tt | ns | routed logic (OpenROAD) | met |
| ctrl_hold | Control logic: worst hold slack at the flow's slow and fast corners, 5% derate | at least 0 | 0.1097 | 0.1097 | tt | ns | routed logic (OpenROAD) | met |
| ctrl_route | Control logic: routing and DRC violations after the flow | at most 0 | 0 | 0 | tt |  | routed logic (OpenROAD) | met |
| noise | Output noise 10 kHz to 1 MHz (.noise estimate on transistors) | at most 300 | 234.3 | 275.2 | ff_hot | uV | transistors, extracted core | met on the schematic (stretch) |
| dc_gain | Untrimmed low-pass DC gain error from 0 dB | at most 0.5 | 0.01523 | 0.07724 | ff_hot | dB | transistors, extracted core | met on the schematic (stretch) |
| code_agree | Model against transistors: difference of the trim codes that the tester procedure picks at 27 C | at most 1 | 0 | 0 | tt |  | model | met on the schematic |
| model_k | Model: f_osc/f0 at code 11, 27 C and 1.20 V against the design K | at most 1 | 0.1358 | 0.2057 | ss_cold | % | model | met on the schematic |
| model_count | Model against transistors: the tester's count at code 11 at 27 C | at most 1 | 0.3155 | 0.4281 | ff_hot | % | model | met on the schematic |
| model_noise | Model against transistors: output noise 10 kHz to 1 MHz at code 11 | at most 20 | 1.68 | 2.046 | ss_cold | % | model | met on the schematic |
| k_spread | Test mode: measured f_osc/f0 against the design K | at most 1 | 0.04232 | 0.1728 | ss_cold | % | transistors, extracted core | met on the schematic |
| osc_amplitude_low | Test mode: settled oscillation at the output, at least 0.20 Vpp | at least 0.2 | - | 0.217 | ss_cold sample 7 | V | transistors, extracted core | met on the schematic |
| osc_amplitude_high | Test mode: settled oscillation at the output, at most 0.30 Vpp | at most 0.3 | - | 0.2837 | tt sample 2 | V | transistors, extracted core | met on the schematic |
| mode_gap | Test-mode entry and exit under hubiq_ctrl's gate-level netlist: shorter time with S3 and S4 both open | at least 50 | 79.97 | 79.95 | ss_cold | ns | transistors, extracted core | met on the schematic |
| mode_start | Test-mode entry under hubiq_ctrl: time from test_en_in at the pin until the oscillation reaches 100 mVpp | at most 40 | 1.471 | 2.285 | ss_cold | us | transistors, extracted core | met on the schematic |
| mode_exit_q | Test-mode exit under hubiq_ctrl: Q of the decay against 0.707 | at most 15 | 2.143 | 2.143 | tt | % | transistors, extracted core | met on the schematic |
| osc_offset_start | Test mode with the output held 60 mV above and below VCM: longest time from enable until the oscillation reaches 100 mVpp | at most 40 | 1.692 | 2.147 | ss_cold | us | transistors, extracted core | met on the schematic |
| osc_offset_amplitude | Test mode with the output held 60 mV above and below VCM: settled oscillation, at least 0.20 Vpp | at least 0.2 | 0.269 | 0.2274 | ff_hot | V | transistors, extracted core | met on the schematic |
| osc_offset_amplitude_high | Test mode with the output held 60 mV above and below VCM: settled oscillation, at most 0.30 Vpp | at most 0.3 | 0.2711 | 0.2711 | tt | V | transistors, extracted core | met on the schematic |
| vcm_current | Current drawn from the VCM pin, which a 1 kOhm reference must supply | at most 10 | 5.551 | 9.489 | ff_hot | uA | transistors, extracted core | met on the schematic |
| bp_centre | Band-pass centre frequency at the nominal code | at least 900000, at most 1100000 | 1.004e+06 | 1.004e+06 | tt | Hz | transistors, extracted core | met on the schematic |
| bp_peak | Band-pass gain at its centre, 0 dB by design | at least -1, at most 1 | 0.4734 | 0.545 | ss_cold | dB | transistors, extracted core | met on the schematic |
| thd_sink_headroom | Least Z-node sink V_DS during the THD tone | at least 0.15 | 0.2979 | 0.24 | ss_cold | V | transistors, extracted core | met on the schematic |
| trim_step | Largest f0 step between adjacent trim codes | at most 4 | 3.239 | 3.239 | tt | % | transistors, extracted core | met on the schematic |
| vout_offset | Output DC offset (vout minus vin) at the nominal code | at least -20, at most 20 | - | 16.04 | tt sample 8 | mV | transistors, extracted core | met on the schematic (stretch) |
| psrr | Supply rejection: largest gain from vdd to vout from 10 kHz to 1 MHz, nominal code | at most -40 | -30.85 | -30.85 | tt | dB | transistors, extracted core | missed on the schematic |
| psrr_lf | Supply rejection below f0: largest gain from vdd to vout from 10 kHz to 100 kHz, nominal code | at most -40 | -48.33 | -45.33 | ff_hot | dB | transistors, extracted core | met on the schematic |
<!-- end table -->

The drawn core, hubiq_cdba alone, extracted from its layout:

<!-- table hubiq_core -->
| row | about | limit | typical (tt) | worst | where | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| cdba_supply | CDBA supply current | at most 170 | 169.2 | 169.2 | tt | uA | extracted core | met |
| cdba_lag | Largest phase lag at 1 MHz of the P and N current transfers and the W buffer | at most 2 | 1.334 | 1.458 | ss_cold | deg | extracted core | met |
| cdba_rz | Z-node resistance at 10 kHz | at least 1 | 1.46 | 1.094 | ff_hot | MOhm | extracted core | met |
| lub_worst | Largest distance from any N+ area outside an n-well to a substrate tie (LU.b) | at most 20 | 5.8 | 5.8 | tt | um | drawn layout | met |
| nw_b1 | n-wells of different nets closer than 1.80 um (NW.b1), with nets cut at the channels | at most 0 | 0 | 0 | tt | count | drawn layout | met |
| nbl_c | Buried layers of different nets closer than 3.20 um (NBL.c), with nets cut at the channels | at most 0 | 0 | 0 | tt | count | drawn layout | met |
| nbl_d | Buried layer closer than 2.20 um to an n-well of another net (NBL.d), with nets cut at the channels | at most 0 | 0 | 0 | tt | count | drawn layout | met |
| dtmos_tie | Largest distance from P+ inside a DTMOS well to a substrate tie | at most 10 | 5.5 | 5.5 | tt | um | drawn layout | met |
| mim_cover_diff | Largest difference in the share of gate area under MIM between the devices of one matched group | at most 2 | 0 | 0 | tt | % | drawn layout | met |
| wide_metal_spacing | Spaces beside wide Metal1 to Metal5 and TopMetal2 lines under their wide-line rules | at most 0 | 0 | 0 | tt | count | drawn layout | met |
<!-- end table -->

## Curves

![Low-pass response at every trim code](plots/lp_codes.png)

![Trimmed f0 over supply and temperature](plots/trimmed_f0.png)

![Test-mode start](plots/test_start.png)

![Test-mode entry and exit](plots/mode.png)

![Output noise density](plots/noise.png)

![Supply rejection](plots/psrr.png)

![Layout of hubiq_cdba](plots/hubiq_cdba_layout.png)

`make datasheet` writes the tables and plots from the runs in build/signoff (tools/datasheet_table.py,
tools/plot_datasheet.py) after `make test`, and the layout plot from the GDS that
layout/hubiq_cdba.py draws.
