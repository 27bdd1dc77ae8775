Two drawings of res_array at once
=================================

In a sign-off run the two planted faults that redraw the arrays were built at the same time,
each with ``make layout`` in its own copy of the project. One build stopped while importing the
kit's PCell library: ``FileNotFoundError: /tmp/via_stack_code_pre.py``. The library writes a
preprocessed copy of each of its modules under a fixed name in the temporary folder and
deletes it after the import, so two imports at once remove each other's files. The first
sign-off run with both faults happened to pass.

layout/draw_core.py now points Python's temporary folder at a private folder of its own for
the import. Two ``make layout`` runs started together in the same tree then both finish and
write the same arrays.
