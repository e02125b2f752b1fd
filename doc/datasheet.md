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

After pd falls the bias settles within about 8 ns and the oscillator builds up from its own noise. The input pulls it into one of two lock states 180 degrees apart, either of which is correct for a divide-by-two. The bank code must be chosen so that half the input frequency lies inside the code's window. Until the real-number model exists, the code is the one whose free-running frequency lies nearest half the input. The converter gives one spurious rising edge within about 0.3 ns of pd falling, before the prescaler runs, and has the right period from the next edge on.

In power-down the bias, every tail and the converter are off. Three resistive dividers stay on (the buffer's input common mode, the prescaler's clock common mode and the bank's mid-rail), so that wake-up waits for no coupling network. They draw about 4 uA of the power-down current.

## Results by corner

CORNER_TABLE

## Curves

![Free-running frequency against bank code at three corners](tuning.png)

![Lock windows at tt, with the peaking coil and with it shorted](windows.png)

![Tank voltage and phase error after pd release at 4.5 GHz, tt](wake.png)

## Run time

RUN_TIME
