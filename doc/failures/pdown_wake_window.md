# Wake window of the power-down testbench

The first cut of the pdown testbench raised en 1 us after pd fell. At ss_cold the measurement refused the run (`signoff sim signoff/qosc.toml pdown` on e8ced04), because vgm was still rising at the end of that window. After pd falls the pass gate starts at vdd and the first stage must slew it down by about 0.7 V before the pass device conducts. In that dead band the falling gate pulls vgm through the Miller capacitor, to -0.11 V at ss_cold, and vgm only rose from about 0.45 us after pd fell, to settle near 0.95 us.

Fix: en rises 2 us after pd falls, and the measurement checks both that vgm stays within 1 % of its final value before the window that gives the final value and that it changes by less than a quarter of that band inside it. To keep the run short the testbench runs at 50 points a cycle, which both measured stretches share. With the minimum-load sink of the regulator the dip at ss_cold is -0.02 V and the wake time 0.89 us (`make check` on ebce6c2), well inside the 5 us row and the 2 us window.
