# The core's vgm risers below the kit's current limit

**Seen.** With en low the clamp fights the core's inverters, and the whole source drew 9.16 mA at ff_hot, vctrl 0.675 V (`signoff sim signoff/qosc.toml ldo_loop --corner ff_hot --at vctrl=0.675`, operating point with en low, on 3790797), against 5.88 mA with en high. About 6.7 mA of it flows through vgm, and en low is a state the source may hold for any time, so it counts as DC current.

**Cause.** The drawn core takes vgm from its decoupling sheet on a met4 arm 1 um wide, and feeds each transconductor through a met3 riser 1 um wide that lands on its 0.8 um met2 stub with four via2, under four via3. Against the kit's DC limits at 90 C (`doc/ldo_straps.md`: 6.8 mA per um of met4, 0.48 mA per via2 and via3) the arm carries 6.8 mA and each riser 1.9 mA, while each transconductor draws about 3.4 mA. The core's own run does not check currents, and the regulator's strap note covered the regulator alone.

**Fix.** The risers are 3 um wide (RISER in `layout/tio_core.py`). Each now lands with 14 via2 under 49 via3 (6.7 mA), and the arm from the sheet is 3 um of met4 (20 mA), so the worst side has a margin of about 2. The core's LVS and its row were unchanged (`signoff run signoff/tio_core.toml` on f109ec1), and the macro's vgm strap meets the wider arm.
