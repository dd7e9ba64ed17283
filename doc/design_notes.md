# PERTIF design notes

Each entry is a failure met during design: what failed, its cause and the fix. Figures name the
run that gave them and come from the schematic unless they say otherwise.

## 1 Triode devices longer than the model bins

A gate-bias diode of W = 0.5 um and L = 60 um stopped ngspice with "could not find a valid
modelname". The nfet_01v8 bins end near L = 20 um. M2, M3 and the diode are therefore strings of
four 0.5/15 devices in series, which act as one 0.5/60 device in triode and close to it in
saturation.

## 2 Output conductance of M1 widens the band with the code

At L = 2 um, M1 (W/L = 250) has a drain conductance of 0.13 uS at 0.6 uA and 1.0 uS at 5.2 uA
(scratch operating-point run, tt). It loads P and adds gds1 Cb / (C1 Cb) to the bandwidth, about
9 % of spread over the codes by hand. M1 is W = 500, L = 4 (W/L = 125), which gives 0.08 to
0.65 uS with the same gm (73 uS at 3 uA) and an inversion coefficient near 0.04 at code 8.

## 3 Centre frequency below 100 kHz at the mid code

With C1 of 20 and C2 of 19 MIM units and ideal bias currents, f0 at code 8 was 89 kHz with a
47 kHz bandwidth (scratch AC run, tt). Peak and bandwidth both hold with C1 and Cb scaled
together, so both arrays were cut to 17 and 16 units, which gives 102 kHz and 54 kHz.

## 4 Measurement vectors lost between analyses

In the ac bench, the f0 of codes 0, 8 and 15 was kept in vectors made with `let`. Each `ac` run
starts a new plot, and the vectors stayed behind in the plot that made them, so the span lines
failed with "RHS invalid". The bench keeps such values in control-language variables (`set`).

## 5 ngspice's own measure lines read as figures

The trim search read every line of the form "name = value" and stopped at
"f0 = 4.70e+04 with= 1.01e+02", which `meas` itself prints. The command benches now read only the
figure names they ask for, and fail if one of them is missing or not a number.
