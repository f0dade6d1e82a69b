First layout of the bias block
==============================

The first drawings of lifecap_bias and of the shared layout module's test cell failed DRC or LVS
in the ways below.

- Interdigitation: with two fingers a device, each bottom mirror's drain strip is flanked by
  both of its fingers, so the three mirrors can only stand side by side. The bottom mirrors now
  have four 2 um fingers (w=8 nf=4), which allows the common-centroid order ota, in, buf, buf,
  in, ota by drain pairs.
- LVS, cascode dummies: the cascodes have sources of their own, so the dummy at each end of an
  island shares a strip with that source. With the dummy gates on vss, netgen kept the dummies
  as extra devices (11 NMOS in the layout against 8), because it drops a dummy only when all of
  its terminals are on one net. The dummy gates are now tied to the island's source strip. The
  bottom row's dummies, whose strips are on vss, pass with their gates on vss.
- licon.7 (Magic): the tap ring's corner contacts had 0.06 um of tap along the ring and 0.085 um
  across it. The contacts of the horizontal sides now start 0.12 um from the corners.
- met1.2 and via.4a: the power-down switches' fingers are 0.44 um apart, and a 0.32 um contact
  landing on one of their strips came 0.135 um from the next strip. The pd contact moved 0.3 um
  out on the gate's li, and the gate_mirror via lands on its 0.29 um strip, which now runs
  0.16 um past the via.
- psdm.1 and rpm.2 (KLayout): resistor dummy strips drawn as separate resistors left their
  implant and rpm markers 0.34 um and 0.16 um apart. The module now draws a resistor and its
  dummies under one psdm, npc and rpm.
