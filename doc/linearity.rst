Linearity
=========

The specification judges IIP3 through the model. The transistors' own
intercept is measured by ``make linearity``, outside CI, with the linearity
bench: two tones 20 MHz apart around each band centre, -35 dBm each from
50 ohm, 40 ns of settling and one 20 MHz period transformed at RFOUT, the
intercept taken from the stronger third-order product. The model's IIP3 rows
are compared with the same bench on the extracted top cell in the Model page.

Every figure below is from extracted leaves, estimated wiring between blocks,
in the run of ``make linearity`` at commit af5a754 on 2026-12-22.

===========  ===============  ===============  ===============  ===============
Corner       Gain 2.45 GHz    IIP3 2.45 GHz    Gain 5.25 GHz    IIP3 5.25 GHz
===========  ===============  ===============  ===============  ===============
tt           13.47 dB         -7.43 dBm        12.23 dB         -6.58 dBm
slow_cold    10.63 dB         -9.55 dBm        9.92 dB          -8.61 dBm
slow_hot     12.35 dB         -7.32 dBm        11.62 dB         -6.53 dBm
fast_cold    13.87 dB         -7.70 dBm        11.89 dB         -5.97 dBm
===========  ===============  ===============  ===============  ===============

The intercept is at least -9.55 dBm at every corner, against the
specification's -12 dBm and the -10 dBm aimed at for the worst corner. At
slow_cold the bias runs at about 55% of its tt current. A schematic run at
slow_cold gave a product relative to the tones of -50.6 dB at ``out`` and
-50.5 dB at RFOUT, which read as M1 setting it. A later transient on the
extracted top cell gave -66 dB at ``out`` against -51 dB at RFOUT at slow_cold,
so the output follower still sets the product there, and the model's split
into core and follower intercepts (model bench, core_iip3 and follower_iip3)
agrees. The crossings record gives the same figures at four more corners, where
the least is -10.04 dBm at slow_cold with the smaller capacitors.

The first cut, whose follower took its gate from ``out``, gave -11.0 dBm at tt
and -11.9 dBm at slow_cold in the same bench on the schematic.
