First layout of the buffer
==========================

LVS of the first drawing of lifecap_buffer matched, and DRC found the errors below.

- met2.2 (both decks): the mirror net's met3 riser landed its via2 0.11 um beside the via1 of a
  strip on the same 0.3 um track. Both landings are wider than the track and left a notch between
  them. The riser now stands over strip 10 of the mirror row, so the two vias stack.
- met3.6 (both decks): the via2 and via3 stack that joins the zero resistor to the MIM's top-plate
  tab had only its 0.38 um landing, 0.14 um2 of met3. It now has a 0.5 um square.
- capm.2b_a (KLayout, 1.2 um from the bottom plate's met3) and capm.11 (Magic, 1.34 um from the
  capm): the same stack stood 1.1 um from the plate's corner. It was moved 2 um to the right of the
  plate, and a met4 extension of the tab reaches it.
- LU.2 (Magic): the upper fingers of the input pair were 15.5 um from the nearest p tap, the ring
  below the sink row. A p tap strip on each side of the pair, tied to the tail row's vss track on
  met2, brings every finger within 9 um of a tap.
