Stale array GDS after a direct script run
=========================================

``make layout`` rebuilds build/gds/lifecap_array.gds only when the layout script or the shared
module is newer than it. A trial layout written straight to that path by another script is newer
than both, so the next ``make layout`` keeps it, and one stage run at tt was taken on a trial
layout in place of the design. Run ``$PYTHON_EXE layout/lifecap_array.py`` after trials, or
remove the GDS, before a figure is recorded.
