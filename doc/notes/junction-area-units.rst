Junction areas lost to the kit's scale option
=============================================

The first array and buffer netlists gave junction areas with SI suffixes (ad=1.45p, pd=10.58u).
The kit's model files set ``.option scale=1.0u``, so every geometric instance parameter is already
in micrometres, and those values were scaled a second time to about 1e-24 m2. ngspice accepted
them silently. An AC run on one 5 um LVT NMOS showed 1.9 fF on its drain with the suffixes and
4.5 fF with plain numbers, the difference being the missing junction.

Junction areas and perimeters are now written as plain numbers in um2 and um (ad=1.45 pd=10.58),
like w and l, in every cell.
