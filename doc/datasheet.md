# fujin-halver datasheet

fujin-halver divides a 4.2 to 4.8 GHz differential clock by two with an injection-locked LC oscillator. The input is buffered by a resistor-loaded nfet pair and injected at the oscillator's tail through a 10 nH peaking coil, whose resonance with the drain trim at inj_d nearly doubles the injected current reaching the pair. A 4-bit binary MIM bank places the free-running frequency so that every input in the band has a code whose window covers it at every corner. A CML divide-by-16 prescaler and a CML-to-CMOS converter give div_clk at f_in/32 for the test logic.

All figures below are schematic simulations with junction areas and estimated wire loads. The core is not drawn yet, so no figure is from an extracted layout.

## Pins

| pin | direction | function |
| --- | --- | --- |
| clk_in_p, clk_in_n | in | 4.2 to 4.8 GHz clock, at least 600 mVppd from 50 ohm a side; AC-coupled inside |
| pd | in | power-down, high = off; 1.8 V logic |
| code0 to code3 | in | bank code, code0 the LSB; code 0 is the highest frequency; 1.8 V logic |
| out_p, out_n | out | half-rate tank outputs to the lane's clock buffer, DC level vdda |
| div_clk | out | f_in/32, rail to rail; held low in power-down |
| vdda, vssa | supply | 1.71 to 1.89 V |

## Operation

After pd falls the bias lines settle within about 9 ns (the injection bias line within 21 ns) and the oscillator builds up from its own noise. The input pulls it into one of two lock states 180 degrees apart, either of which is correct for a divide-by-two. The bank code must be chosen so that half the input frequency lies inside the code's window. Until the real-number model exists, the code is the one whose free-running frequency lies nearest half the input. The converter gives one spurious rising edge within about 0.3 ns of pd falling, before the prescaler runs. Its period is f_in/32 from 10 to 19 ns after pd falls, depending on the corner.

In power-down the bias, every tail and the converter are off. Three resistive dividers stay on (the buffer's input common mode, the prescaler's clock common mode and the bank's mid-rail), so that wake-up waits for no coupling network. They draw most of the 5.8 uA that the macro takes in power-down at ff_hot.

## Results by corner

From the run named in the README (`.ci/run` on commit c5b73bb). Each lock run starts at pd release with 600 mVppd at the input and the code nearest half the input.

| figure | ss_cold | tt | ff_hot |
| --- | --- | --- | --- |
| free-running range, code 15 to code 0 (GHz) | 1.877 to 2.476 | 1.986 to 2.603 | 2.100 to 2.736 |
| code used at 4.2 / 4.5 / 4.8 GHz | 8 / 4 / 1 | 11 / 7 / 4 | 15 / 10 / 6 |
| swing at the prescaler input, least (mVpp) | 1310 | 1700 | 2155 |
| pd release to 5 degrees, worst (ns) | 19.8 | 13.97 | 11.59 |
| div_clk at f_in/32 after pd release, worst (ns) | 18.8 | 17.2 | 11.2 |
| supply current at 4.5 GHz (mA) | 5.03 | 7.24 | 10.18 |
| M_inj current, locked at 4.5 GHz (mA) | 1.28 | 1.78 | 2.46 |
| least V(inj_d) minus M_inj's Vdsat (mV) | 411 | 297 | 183 |
| largest device voltage (V) | 1.746 | 1.833 | 1.927 |
| largest device voltage, code 0 at 4.8 GHz (V) | 1.359 | 1.725 | 1.792 |
| bias lines, time to 98% (ns) | 8.1 to 8.8 | 7.0 to 7.6 | 6.1 to 6.7 |
| vbias_inj line, time to 98% (ns) | 20.9 | 15.7 | 12.0 |
| lock window, code 0 (GHz) | 4.717 to 5.156 | 4.971 to 5.400 | 5.266 to 5.635 |
| lock window, code 8 (GHz) | 3.954 to 4.421 | 4.175 to 4.640 | 4.475 to 4.843 |
| lock window, code 15 (GHz) | 3.520 to 3.947 | 3.734 to 4.171 | 4.017 to 4.369 |

At tt the code 8 window is 10.55% wide with the peaking coil and 6.56% with it shorted. The injection path's current gain over a short is 1.91 at 4.2 GHz, 1.90 at 4.5 GHz and 1.79 at 4.8 GHz. Power-down current at ff_hot is 5.76 uA. The phase noise is not estimated yet.

The margin below the band is narrow at ff_hot. Code 15 runs at 2.100 GHz there, and 4.2 GHz locks because code 15's window reaches down to 4.017 GHz.

## Curves

![Free-running frequency against bank code at three corners](tuning.png)

![Lock windows at tt, with the peaking coil and with it shorted](windows.png)

![Tank voltage and phase error after pd release at 4.5 GHz, tt](wake.png)

## Run time

The run named above took 23.6 minutes on eight cores (172 CPU minutes). signoff runs the benches and corners side by side, and each command bench runs at most a third of the cores' ngspice processes at once.

| bench | corners | wall time per corner (min) |
| --- | --- | --- |
| lock | ss_cold, tt, ff_hot | 13.1, 15.0, 13.3 |
| lockrange | ss_cold, tt, ff_hot | 22.6, 22.6, 22.5 |
| peaking | tt | 17.5 |
| startup | 10 samples at each corner | 0.3 to 0.6 a sample |
| powerdown | ff_hot | 5.1 |
| injection | tt | under 0.1 |
| planted start-up fault | every corner | 0.8 in all |
