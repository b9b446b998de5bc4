* held_times.spice: the event times of the held bench. benches/held.sp includes it, and
* python/held_post.py reads it, so that the deck and its post script share one set.
* Plain numbers with one SPICE scale suffix, one .param a line.
* tent: TEST rises with TS = state and the input steps -40 to +40 mV (settling from here).
* tinj: the 0.5 mV loop-gain injection at the FB tap (margin at +40 mV).
* tbw: the 1 mV input step (closed-loop bandwidth).
* tzero: the input returns to 0 mV.
* tinj2: the injection steps back (margin at 0 mV). The deck's tran runs 60 us past it.
.param tent = 125u
.param tinj = 235u
.param tbw = 295u
.param tzero = 355u
.param tinj2 = 435u
