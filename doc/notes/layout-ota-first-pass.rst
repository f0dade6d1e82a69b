First layout of the OTA
=======================

The first drawing of lifecap_ota failed LVS and DRC in the ways below.

- LVS, tail dummy: the tail device xm0 has its tail strip at one end of the row, so that end's
  dummy was tied to tail through its gate and its outer strip, but the outer strip reached no
  other tail wire. Netgen kept the dummy as a twelfth nfet and split the tail net in two. The
  outer strip now lands on both tail tracks as well.
- nsdm.1 and psdm.1 (KLayout): the cascode islands stood 0.6 um apart, which left their implants
  0.35 um apart against 0.38 um. One implant now covers each line of islands.
- psdm.1 (KLayout): the input pair's guard ring stood 0.46 um from the left side of the nmos
  band's ring, so their implants were 0.21 um apart. The pair and its ring moved 0.2 um right.
- capm.2b_a (KLayout) and capm.11 (Magic): the met3 line that takes out to the load's top plate
  ran 0.83 um from the bottom plate and 0.98 um (at its vias) from the capm layer, against 1.2 um
  and 1.34 um. It now runs 1.33 um from the plate.
- LU.3 (Magic): the middle of the folding-source rows, 34 um long, lay more than 15 um from the
  n-tap ring. An n-tap line now runs under the vdda rail between the two rows. It is drawn by
  tap_line in the shared layout module.
