# Follower gate bias at ss_cold

vbf was first made by injecting 25 uA into a divider from vdd. The bias bench at ss_cold gave 0.887 V, under the 0.9 V floor, because the low supply and the reduced copy current both pulled it down.

The divider's upper resistor was removed and vbf is now the copy current through 39 kohm of rppd alone. At ss_cold the copy current falls by about as much as the sheet resistance rises, so the bias bench gives 0.965 V at tt, 0.918 V at ss_cold and 0.954 V at ff_cold.
