# Detector table from a bench that no longer matched the macro

The detector table was made from a bench of the buffer and detector alone, with the bases driven in antiphase through 50 ohm. With the leaner buffer that bench first stopped with a singular matrix at the tail reference's replica divider, which the table's tool counts as a failure, and once it ran it read the out peak 1.9% high against the macro at typical: the macro's trim run gave det minus det_ref of 186.7 mV for an out peak of 294.8 mV at code 4, which the bench's table turned into 300.5 mV. The trim then picked code 4 for the typical part, where code 5 lay nearer 315 mV, and trim_landing at typical read 0.648 tail steps against at most 0.5 (sign-off run of the working tree, extracted core, 2026-12-26).

tools/detector_table.py now takes the table from the macro itself: the typical part at test conditions, at its trimmed band and every tail code, each a detector run of the trim, which gives the out peak and the reading in the same run. The bench deck was removed. In the next run trim_landing at typical read 0.21. The ff and ss parts still read 4.1% high and 3.0% low through the typical part's table, which stays open under trim_landing.
