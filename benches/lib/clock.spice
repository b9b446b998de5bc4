* ------------------------------------------------------------------------------
* clock.spice  master clock CLK, 1.6 MHz on DVDD levels
* ------------------------------------------------------------------------------
* Needs the parameter dvdd.
* A squashed sine through 1 kOhm (edges about 30 ns, 10 to 90%) is used in place of a
* PULSE source, whose corners are breakpoints. Restarting the step at 6,000 of them cost
* about a quarter of the transient's time.
Bclk clk0 0 v = {dvdd}*0.5*(1 + tanh(12*sin(2*3.141592653589793*1.6e6*time)))
Rclk clk0 CLK 1k
