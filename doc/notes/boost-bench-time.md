# boost: bench run time

The bench simulates 88.5 ns with 18 drivers (684 transistors) on their plates. With a 2 ps
largest step, as in the driver bench, a scratch run to 76 ns took 802 s at tt. The largest step is
now 50 ps, and a run takes about 170 to 200 s of one core. A 30 ns stretch of the same deck gave
the same rail within 0.5 mV at 10 and 50 ps. The KLU solver was no faster (65.6 s against 67.0 s
for that stretch at 10 ps).
