* clock.spice: the benches' master clock, CLK at 1.6 MHz (DVDD logic), for every deck that
* runs the sequencer (dem, held, idd, startup). Needs the parameter dvdd.
* A squashed sine (edges about 30 ns, 10 to 90%) through 1 kOhm. A PULSE source's corners
* are breakpoints, and restarting the step at 6,000 of them a run cost about a quarter of
* the transient's time.
Bclk clk0 0 v = {dvdd}*0.5*(1 + tanh(12*sin(2*3.141592653589793*1.6e6*time)))
Rclk clk0 CLK 1k
