Blocks data run without the tap slices' wire loads
==================================================

Once the tap slices took their wire loads from ``wire_slice``, ``make blocks-cases`` stopped
at its first duty-cycle run with "Undefined parameter [wire_slice]". Under signoff the header
of every bench includes ``circuits/wire/1x.sp`` or ``2x.sp`` through the configuration's
``[spice]`` include, but ``benches/model_blocks.py`` run on its own writes its header from the
corner table in ``benches/spice.py``, which knew nothing of the new file.

The corner table's header now includes ``circuits/wire/1x.sp``, the sign-off default, so the
blocks data in ``tests/cases/`` are made with the same wire loads as the 1x sign-off run.
