# Varactor of 11 fingers could not be drawn

The bank schematic first gave the svaricap Nx=11, and the kit's SVaricap PCell draws at most 10 columns. The layout drew Nx=10, so the project's extracted netlist carried 10 fingers and signoff reported it as not an extraction of the schematic (pex, signoff run of the core configuration, 2026-12-25).

The bank schematic now gives Nx=10, the largest the PCell draws, and pex passes in the same configuration.
