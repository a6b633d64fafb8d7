# Loop bench: co-simulated logic not loaded from a folder with a capital letter

A clean-clone run of `.ci/run` on commit d41310a, in a folder made by `mktemp -d`
(`/tmp/tmp.shidkmz31J`), failed the loop bench at tt before any transistor run. ngspice
lowercases each `.model` line, the `sim_args` of `d_cosim` included, so the absolute path of
`divider_cosim.vvp` named a folder that does not exist. The module never loaded, the log said
only "mismatched XSPICE/co-simulator input counts: 2/0", the divider gave no edges, and the
bench failed later with "the DTC holds code 0 at the first edge" and a missing
`vco_edges.txt`. Earlier clean-clone runs had used lowercase folders.

The decks now name each compiled module relative to the run's own folder
(`../divider_cosim.vvp`), whose name is lowercase, and the bench fails a run at once on the
"mismatched XSPICE/co-simulator" warning. A hand run of that deck from a folder with capitals
(`/tmp/CapTest/tt/run`) then loaded the divider and wrote its edges.
