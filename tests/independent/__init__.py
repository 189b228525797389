"""Independent bench for a cell's Liberty.

Re-measures every entry type of views/<cell>/<cell>__<corner>.lib with its own ngspice
decks and its own Liberty reader, as docs/liberty.md defines them. It shares no code with
the characteriser: nothing here imports ugfab.char, spicebench, functional, views,
verilog, datasheet or liberty; only ugfab.build + ugfab.magic (to lay out and extract the
device under test) and ugfab.kit (paths).
"""
