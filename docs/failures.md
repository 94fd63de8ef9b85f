# Design failures

Each failure met while designing PEWMOD, with its cause and the fix. Figures name the simulation that
showed them; "scratch deck" means a deck kept outside the repository while the block was designed.

## bias: BOK came before the bias had settled
The first BOK was the start-up's hold node Z through an inverter, so it tripped near VDD/2 while the
start-up was still injecting. At tt_1v20_27c BOK rose at 3.2 us with IB1 still 16% high, and the bias
settled only at 5.2 us (bias_start, first cut). The fix is a detector that compares a copy of the core
current against a PMOS driven by Z, a weaker start-up device and a 20 fF hold-back capacitor, so that
BOK now follows the 2% settling point at every corner run (bias_start at the three corners).

## bias: power-down current of 7.2 nA at ff_1v32_70c
A 4 um^2 PMOS in the BOK detector that is on in power-down leaked through its gate, and the detector's
unstacked NMOS leaked 3.6 nA. The PMOS was made 0.5 um^2 and the NMOS stacked with an EN-gated device,
which brought the bias to 1.4 nA (bias_start, ipd_na at ff_1v32_70c).

## bias: a long NMOS that stays on in power-down leaked 2.2 nA through its gate
This was the BOK inverter's NMOS, 0.15 um/2 um, at ff_1v32_70c. A minimum-length NMOS replaced it, with a
long PMOS to limit the crowbar current while BOK moves.

## clkgen: non-overlap gap too small at the fast corner
With 2.6 um delay capacitors the gap was 10.4 ns at ff_1v32_70c, and with 3 um capacitors 10.5 ns at ff,
1.32 V and 0 C, just above the 10 ns the architecture asks for (scratch deck, 40 fF of switch gates on
each phase). Capacitors of 3.4 um give 14.9 ns and 12.5 ns.
