# Pass array hold at 3.6 V, attempt 4

Change: the circuit of attempt 3, checked against the other benches before it was kept.

Runs: `signoff sim signoff/mast_quiet.toml iq --corner typical` and
`signoff sim signoff/ldo_core.toml psr --corner typical` on the extracted core.

Result: the iq bench settled with the comparator's latch balanced and read 222 uA (98.9 uA with the
latch set by an initial condition), and the core PSR bench settled at VOUT 0.56 V with the limiter
engaged, through the gmin-stepping retry and through a 400 us transient power-up as well. That state
was not shown to be a bench artefact rather than one the circuit can hold, so the change was not
kept.
