* ------------------------------------------------------------------------------
* held_times.spice  event times of the held bench
* ------------------------------------------------------------------------------
* The held deck includes this file and python/held_post.py parses it, so both use one
* set of times. Keep to one .param a line, each a plain number with one SPICE scale
* suffix.
*
* param   event
* tent    TEST rises with TS = state, input -40 to +40 mV (settling from here)
* tinj    0.5 mV loop-gain injection at the FB tap (margin at +40 mV)
* tbw     1 mV input step (closed-loop bandwidth)
* tzero   input back to 0 mV
* tinj2   injection steps back (margin at 0 mV), and the run ends 60 us later
.param tent = 125u
.param tinj = 235u
.param tbw = 295u
.param tzero = 355u
.param tinj2 = 435u
