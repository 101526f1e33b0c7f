# Varactor in flat accumulation

With the svaricap gates tied straight to bp and bn and the well fed from vtune, the gate-to-well voltage ran from 0.2 to 1.3 V. Over that range the varactor is in accumulation and its capacitance barely moves, so one device of w=9.74u, l=0.8u gave 5 fF of swing per side on 37 fF. The gates are now AC coupled through 940 fF cap_cmim and biased at about 0.45 V from a vdig divider, which moves the window to +0.25 to -0.85 V on the steep part of the curve. The coupling cap costs about a third of the raw swing, so the coupling caps are made large.
