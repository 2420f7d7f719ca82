# Tracking span of the unary DAC

The dac_track_span row asks that the tracking segment of fine_dac_unary span at least 0.6 % of
f on each side, at the worst of the nominal circuit and 30 fixed seeds, at every corner. The
dac bench holds vring at the ring's locked point and converts current to % of f with two
transistor runs of the ring (DAC bench in doc/benches.md). Every figure below comes from
`signoff sim signoff/ocafracmult.toml dac --corner CORNER` on the schematic.

| Attempt | Design | Devices | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | 27 coarse cells (2-stack of one-fin lvt on vbpf), 96 tracking cells (16-fin sram on vbl), commit 736d1bd | 279 | 0.515 % | 0.597 % | 0.424 % |
| 2 | 29 coarse cells (1,280-fin sram) and 104 tracking cells (40-fin sram), both on one filtered gate vblf, commit 2d962b0 | 272 | 0.546 % | 0.644 % | 0.451 % |

Attempt 2 spans 0.694, 0.775 and 0.627 % a side on the nominal circuit, so the misses come
from the seeds. The bias cell's own mismatch moves vbp, and with it the segment reference, so
it scales the whole DAC by 14.8, 8.8 and 16.9 % sigma at tt, ss and ff. More tracking cells
cost two devices each, and the count is already over its budget of about 200, so the repair
is a segment reference whose mismatch does not follow the bias cell's (a reference of more
fins, or one trimmed in the search), which is not built yet.

## Attempt 2 on the supply-insensitive bias

The bias that went into the product with the supply-insensitive feed sets vbp with a two-fin
pmos stack in weak inversion, so its mismatch scales the unary DAC more than the old bias did.
The same cell (attempt 2's netlist) on that bias gives a worst-seed span of 0.470 % at tt
(`signoff sim` of the dac bench on commit b498110), 0.655 % at ss (same commit) and 0.335 % at
ff (commit 6c62e55 with the bench's operating-point guidance), with nominal spans of 0.670,
0.869 and 0.515 % and a gain spread of 25.9 % sigma at ff. The step rows, met on the old bias,
are missed at ff (-0.110 and 2.309 against 0 and 2). This is not a new attempt at the span, and
the repair stays a segment reference whose mismatch does not follow the bias cell's.
