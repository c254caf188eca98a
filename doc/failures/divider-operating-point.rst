Divider operating point lost after the driver change
====================================================

After the tap-driver gates were moved to 0.5 V below vcc, the tt run of the divider testbench failed in the operating point of every balanced point ("transient solution failed", NaN on every node), while the common-mode point passed.
The first Newton pass from zero reaches a NaN in this deck, and whether gmin stepping then recovers depends on small changes of the bias.
The deck now sets ``noopiter``, so the operating point starts with gmin stepping. That run finished all seven transients but was rejected by the project's runner for the "singular matrix" warnings that gmin stepping prints on its way to convergence.
The testbench therefore runs ngspice through its own function, which passes those warnings and keeps every other fatal pattern of the runner, and checks that each transient reached its stop time.

The testbench no longer sets ``noopiter``. With the bias cell and ring taps in the deck it starts from initial conditions merged from three smaller solutions, as the note "Divider testbench start with the bias cell and ring taps" describes.
