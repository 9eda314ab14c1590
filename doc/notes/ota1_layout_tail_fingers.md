# ota1 tail drawn in unit fingers lost a sixth of its current

The first drawn ota1_core split the tail (xmt, w=12 l=2) into fingers. We tried the bias cell's own unit, six fingers of w=2, so that the tail would mirror the reference device exactly. In the extraction at tt the OTA then drew 15.5 µA against 18.1 µA on the schematic (supply ratio 0.83), and the unity-gain frequency of ota1_loop fell from 7.1 to 4.6 MHz. Two fingers of w=6 still drew 17.6 µA.

The cause is the narrow-width effect. A single w=12 device has a lower threshold than six w=2 devices at the same gate voltage, so the schematic's "six bias units" carry more than six units of current. The loop was designed and checked with that current. The tail is now drawn as one finger of w=12, like the schematic, and the extraction draws 18.1 µA at tt. The CMFB tail (xm5t) is drawn as one w=4 finger for the same reason. Run: `signoff sim signoff/rto_sdm.toml ota1_loop --corner tt` after `make layout`.
