# Reference mirror error

With the iref diode and its first copy at L 1 um, the bias bench at tt gave vcm of 0.675 V instead of 0.60 V. The copy's drain sits at 0.63 V against 0.35 V on the diode, and channel-length modulation added 14% to every branch current.

Both devices (and the OTA tail that shares their gate voltage) now use L 2 um, which brings the error to 8%. vcm reads 0.642 V at tt and stays inside 0.54 to 0.66 V at ss_cold and ff_cold.
