Storage nodes not found in the extracted column
===============================================

With the drawn column in the macro's configuration, read_access and write_time stopped on
".ic syntax error": their probes named ``xcore.xarray.xcolumn0.xcell5.sn``, as in the
schematic. The extracted column is flat, so the node is ``xcell5_sn`` inside it. signoff
maps schematic names only where the deck instantiates the drawn cell itself (``xcol.xcell5.sn``
in column_write and the retention bench), not two levels down inside an included array.

The benches that reach the array through ``core`` now use the extracted names
(``xcore.xarray.xcolumn0.xcell5_sn``). They no longer run with ``--schematic``.
