# Varactor of 11 fingers cannot be drawn

The bank schematic gives the svaricap Nx=11, and the kit's SVaricap PCell draws at most 10 columns. The layout draws Nx=10, so the project's extracted netlist carries 10 fingers and signoff reports it as not an extraction of the schematic (pex and LVS, signoff run of the core configuration, 2026-12-25).

The layout follows the schematic once the schematic has 10 fingers. Two svaricaps in parallel would reach 11 only with a second device of Nx=1 in the schematic.
