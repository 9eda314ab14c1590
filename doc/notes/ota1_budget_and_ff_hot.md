# ota1 over budget, then short of margin and gain at ff_hot

With stage 2 at 5/3 of a load (5 µA a side) and a full bias unit for the body bias, ota1 drew 20.8 µA at tt, over its 20 µA budget. We cut stage 2 to 3/2 of a load (w=48, 4.5 µA), the sinks to 4.5 units, and the body bias to half a unit. The supply current fell to 18.4 µA at tt.

The lower stage-2 transconductance moved the output pole in, and with the 20 kΩ nulling resistor the differential phase margin at ff_hot fell to 50.3 degrees (target 52). The DC gain there was 54.9 dB (target 55). A 35 kΩ nulling resistor puts the zero below the unity-gain frequency and brought the margin to 67 degrees. Raising the stage-1 sense resistors from 2 MΩ to 3 MΩ raised the gain at ff_hot to 55.8 dB.
