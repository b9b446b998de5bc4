# Design failures

Each failure met while designing skylark-trio: what was seen, its cause, and the fix. A
figure names the run that made it (all schematic unless said).

## ppp_bias: Gm tail current moved 0.14% to 0.23% with the tail node
Seen in `signoff sim benches/blocks/bias.toml bias` (tt and ff_hot): the 12 uA tail
changed by -0.14% (tt) and -0.23% (ff_hot) from 1.0 V to VDD - 0.8 V, against the 0.03%
that the gm-with-CM budget allows (gm follows the tail current in weak inversion).
Cause: a wide-swing cascode with L = 1 um has too little output resistance (about
200 MOhm); a longer cascode (L = 3 um) raised its own overdrive and pushed the mirror
device towards triode (-1.3% at tt), and a lower cascode bias gave -2% at ss_cold,
VDD 3.0 V, where the tail node reaches VDD - 0.8 V.
Fix so far: cascode L = 1 um with its gate from a 1/16 diode: -0.08% (tt), -0.03%
(ss_cold), -0.14% (ff_hot). Still over budget: a regulated (gain-boosted) tail cascode is
the next attempt; the gain row stays pending until then.
