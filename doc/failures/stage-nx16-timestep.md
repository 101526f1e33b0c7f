# Sixteen-finger core transistor stopped at slow_hot

A core transistor of Nx=16 was tried for its lower rb. The stage .ac at tail code 7 gave -18.4 mS at typical and -19.2 mS at slow_hot, against -16.1 mS at both for Nx=8, with no rise in the bias-point capacitance. The slow_hot figures here come from runs whose tail reference was shortened to give 4.5 mA a side, and that change was never kept. The frequency run at slow_hot (band 1, tail code 7, vtune 0.75 V, schematic, 2026-12-25) then stopped at 34 fs with a timestep too small in xq1, after ngspice reported NaN at the self-heating node of the device.

Nx=16 is also beyond the kit's npn13G2 PCell, which draws Nx from 1 to 10. The stage now uses Nx=10, which runs at every corner and gives -17.0 mS at typical and -17.3 mS at slow_hot with 4.5 mA. Two Nx=10 devices in parallel gave -19.1 mS at slow_hot, but their larger capacitance lowered the oscillation from 24.22 to 23.63 GHz. A coil made smaller to restore the frequency would give back most of that gain, leaving an estimated 3% on the ratio, so the variant was not kept.
