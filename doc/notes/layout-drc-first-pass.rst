First DRC runs of the array
===========================

The first runs of the kit's KLayout deck and Magic's rules on the array found four kinds of
error, each repeated in every tile.

- licon.9 with psdm.5a (Magic): a poly contact must be 0.235 um from p+ diffusion. The pfet gate
  pads were drawn like the nfet ones, whose contacts sit 0.19 um from n+ diffusion and pass. The
  pfet pads now have their centre 0.32 um from the diffusion.
- met1.2: the 0.32 um metal 1 square placed on every contact reached within 0.11 um of the
  source and drain strips at a gate pad. Gate pads now take only the 0.23 um gate bar.
- met2.1: a riser that ended on the centre line of a horizontal metal 2 wire left a notch
  0.07 um wide. Every line is now drawn half its width past each end.
- met1.2 and met2.2, after the gates were moved: a 0.32 um via landing on a 0.29 um strip came
  within 0.135 um of the strip beside it, and the two risers of a reference select gate had their
  landings 0.44 um apart. A strip now encloses its own via, and the two risers of one gate land
  at heights 0.4 um apart.
