# Off current of the buffer and divider

With ENA low the two cells leaked 147 nA at ff_hot, against the block target of well under 100 nA. Almost
all of it came through the divider's reference switch (MS), a 4 um pfet at minimum length whose gate
sits at VDD. We lengthened it to L = 1 um (W = 10 um, so the drop at 44 uA stays below 100 mV), and the
two cells now draw 1.2 nA at ff_hot.

The buffer first had an ENA switch stacked between the pair and the mirror. When ENA fell, the
switch's gate charge pulled the node under it to about -0.28 V, because both devices around that node
were turning off. We removed the switch. The tail mirror is held off by VCMD, which the tail block and
the buffer's own clamp (MPD) both pull to VSS while ENA is low.

Note that the off current must not be read within a few tens of ns after ENA falls. The internal nodes
then still charge through devices in weak inversion, a current that decays only as 1/t and read about
500 nA at tt. The divider bench therefore starts from an operating point with ENA low, averages the
supply current over the first 4 ns, and only then raises ENA.
