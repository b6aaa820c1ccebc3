# Latch fault once the ring is drawn

The planted latch fault exchanged the swb nets of stages 3 and 5 in the ring
schematic. Once every row simulates the extracted ring, a change to the ring
schematic no longer reaches any bench, so the fault would have gone
uncaught by function_tt.

Fix: the fault is a slip at the top level, which is still simulated from its
netlist: the latch's reset input wired to swb2, the set net, in place of
swb5. A `signoff sim` of the function bench at tt with the patch applied read
single_ramp 0 and a duty cycle of 38.8 %, and the faults check of `make
signoff` reports it caught.
