# Loop model constants

FREF = 50e6
TREF = 1 / FREF
DAC_BITS = 11
BAND_BITS = 5
ICP_BITS = 6
GUARD = (256, 1791)
# the pump's unit current source, per code LSB
ICP_LSB = 3.5e-6
# pump code for the held-pump Kprop count: 10 uA keeps vprop inside the gm's linear range
HOLD_CODE = 4
# Kdac is counted at the preset +- 1/16 of full scale
TRIM_SPAN = 128

# proportional kicks: PFD pulses (s, + is fb late) into the pump, gm and tail, each on its own
# from the operating point, the tail charge recorded from the leading edge on a 0.1 ns grid.
# The pulses are dense near zero, because the shorter of the two PFD outputs turns its
# pump switch on only partly and the charge there grows about twice as fast as Icp.
KICK_ERRORS = (-4e-9, -2e-9, -1e-9, -0.4e-9, -0.15e-9, -0.05e-9, -0.02e-9, 0.0,
               0.02e-9, 0.05e-9, 0.15e-9, 0.4e-9, 1e-9, 2e-9, 4e-9)
KICK_WINDOW = 50e-9
KICK_STEP = 0.1e-9
