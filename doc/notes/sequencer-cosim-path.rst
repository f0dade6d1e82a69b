The co-simulation view cannot find its compiled model
=====================================================

Symptom
-------

The d_cosim model in benches/cosim/lifecap_sequencer.spice first named the compiled sequencer
by a path relative to the project root (``build/rtl/lifecap_sequencer.vvp``). A plain deck that
includes the view ran under ``signoff sim`` in its own run folder, where ngspice printed
``build/rtl/lifecap_sequencer.vvp: Unable to open input file`` followed by mismatched
XSPICE/co-simulator input and output counts (5/0 and 26/0). The sequencer outputs stayed at their
initial values.

Cause
-----

signoff runs each deck in a folder of its own and copies an included file into the deck. It
linked the compiled model into the run folder when the path in ``sim_args`` started with
``$ROOT``, and left a relative path as written, to be looked up from the run folder.

Fix
---

The view names the model as ``$ROOT/build/rtl/lifecap_sequencer.vvp``. Under signoff the path is
replaced by a link in the run folder (``./cosimNNNN``), so the lower-casing of ``sim_args`` by
ngspice cannot break it. A deck written by a script into another folder must replace the
``$ROOT/...`` text itself, because plain ngspice does not expand it. The script links the .vvp into
the folder where ngspice runs, under a lower-case name, and writes ``./lifecap_sequencer.vvp`` in
its place.

A missing or unreadable model does not stop ngspice, which still exits with status 0. A script
that runs the view must therefore also fail on the text ``Unable to open input file`` or
``mismatched XSPICE/co-simulator`` in the log.

Verification
------------

A probe deck with a field scan and a test-mode strobe sequence was run with ``signoff sim`` at
the typical corner, and the same view was run by plain ngspice from a deck written by a script in
another folder. Both found the model and gave the expected ticks. A folder name with capitals
given as an absolute path failed as described above, which is why the link is used.
