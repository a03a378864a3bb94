# Body effect loading the tank

The first core had M1 and M2 with their bodies on VSS. With the sources near 0.45 V, gmb (about a fifth
of gm) acted as a conductance from each source node to ground, about 500 Ohm in parallel with C2. That
loss cut the small-signal ratio at the top of the band to near 1.5, and the lowest codes did not
oscillate at all.

We tied each body to its source, which puts the pair in an isolated p-well over deep n-well. The same
AC sweep then gave a ratio of 3.5 to 4 at tt. The replica device in the tail's VBG stack has its body on
its source too, so that VBG tracks the core's Vgs.
