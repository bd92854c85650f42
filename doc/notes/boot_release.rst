Bootstrap driver release kick
=============================

Every figure in this note is from the schematic; no layout is drawn yet.

1. Question
-----------

At release, eucwin_boot kicks its own source node (design review DR42).
As GATE falls, TOP follows it through the connect device, which is still on,
and the boot capacitor couples the fall onto BOT. The source device is
still on, so BOT's fall is passed onto SRC. The question was whether
disconnecting the capacitor's bottom from SRC before the top moves brings
the kick within 10 mV into 100 ohm at every corner.

2. Cause
--------

boot_drive now prints the release kick on its own (src_kick_release_mv,
the largest excursion of SRC from its held level after EN falls), beside
the excursion over the whole cycle (src_disturb_mv). The next table gives
the figures of the unchanged driver, from
`signoff sim signoff/eucwin.toml boot_drive --corner tt,ss_cold,ff_hot`, outside CI.

====================================  =======  =======  =======
Figure                                tt       ss_cold  ff_hot
====================================  =======  =======  =======
Release kick (mV)                     288      161      400
Excursion over the cycle (mV)         334      191      455
Gate minus source, worst (V)          0.955    0.860    1.042
Turn-on time (ns)                     0.379    0.653    0.269
Largest oxide voltage (V)             1.589    1.526    1.643
====================================  =======  =======  =======

A copy of the bench at tt replaced the load's
80 um NMOS by 150 fF of gate to VSS, so that no channel sits on SRC. The
release kick fell from 288 to 135 mV at SRC = VDD - 50 mV and from 239 to
107 mV at SRC = 0.6 V. About half of the kick is therefore the driver's
own coupling, and the other half is the load's channel charge, about
0.15 pC, which returns to SRC whatever the driver does. Into 100 ohm that
charge alone gives about 10 mV only if GATE falls over about 1.5 ns.

3. Status
---------

eucwin_boot is unchanged. Disconnecting BOT before TOP moves removes only
the driver's share (about 135 mV at tt). The 10 mV aim of DR42 then needs
either a slower, shaped fall of GATE, which the track budget does not
allow, or a limit that counts the load's own charge, for example one
referred to the rail's real source impedance rather than 100 ohm. The
turn-on oxide (DR41) was not attempted.
