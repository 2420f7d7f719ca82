# Design failures

Each entry gives what failed, why, and what was changed. They are listed in the order they
were met while the blocks and the first loop were built.

## Sampler offset with two-fin inputs
The first sampler used an nfin=2 PMOS input pair to keep the ring load small. Its 30-seed
offset came out at 46 to 49 mV (3 sigma) at all three corners against the 20 mV target,
because two input devices of two fins alone give about 15 mV sigma. The ring nodes carry
tens of femtofarads of bank capacitance, so the input pair was enlarged.

## Inverter-only pulse delay
A pulse generator whose width came from an inverter chain moved +42 % at the slow corner and
-26 % at the fast corner, too much for the 25 to 45 ps window. The delay is now set mainly by
a resistor into a gate load, which moves +19 % and -15 %.

## Floating pulse-trim node
The first pulse-width trim switched an ideal capacitor with an nMOS, which left a node with no
DC path. The trim loads are now nMOS gates on the delay node, with their channels tied to the
inverted trim bits.

## No operating point at the fast corner, and from the kit's extracted cells
The operating point failed at ff_0p735v_m40c for the pulse chain, and for the divider's
dynamic TSPC nodes at every corner. The whole top failed its operating point at typical as well.
Every bench now starts from a supply ramp (uic), which is also the power-up case.

## Kit cells from the extracted view
The kit's extracted cell netlists (with their RC networks) gave the whole top 7,697 circuit
equations, an operating point that did not converge, and time steps that collapsed at a 6 ps
step ceiling on a node inside a kit inverter. The kit cells are now taken from the kit's
schematic netlist by tools/kitcells.py, with the estimated wire load on every inner net like
the project's own blocks. The top then has 2,015 equations.

## ngspice control-language traps in the block benches
`<` and `>` in `let` and `if` are shell redirections, so a comparison silently failed while the
bench printed a passing count; the benches use `lt` and `gt`. `$dev[nfin]` is read as a list
index, so the mismatch loop uses `{$dev}`. Vectors made with `let` vanish when a new transient
plot starts, so loop state is kept in `set` variables. A failed `meas` keeps its old value, so
each bench presets a failing sentinel before it measures.

## Icarus and SystemVerilog details in the tracking logic
Icarus 13 returned 1 from `$isunknown` on a concatenation of known values, so the testbench
assigns the concatenation to a vector first. A variable named `before` (a SystemVerilog
keyword) gave misleading syntax errors and was renamed. Constant part-selects inside
`always_comb` drew "sorry" warnings and were moved to `assign` statements.

## Least-squares frequency biased by the quarter pattern
A plain least-squares fit of output edges read 11.4 ppm on a test signal of 10 ppm with a 3 ps
four-cycle pattern. The frequency error now averages each block of 29 output edges before the
fit, which removes the pattern's bias to within 0.05 ppm.
