# Integral pump source slope over the corners

## Design

The integral pump cancels the slope of Iup - Idn against vint with one fixed resistor, Rslope, which turns the change of the dump node into a correction current out of the DN reference. That only works if the slope stays nearly the same over the corners and the correction is zero at the same vint at every corner.

## Failure

The first cut had 8-fin sources at 40 nm, 5 uA a fin. With an ideal dump follower and no compensation, Iup - Idn fell by 72 % of Ii per volt at tt, 127 % at ss and 50 % at ff, and the UP source had only 0.16 V at vint 0.45 V and ss (exploratory deck of the cp_int core with an ideal reference current, schematic). A first correction with two branches, Rslope from the dump node and a second resistor of its value from a 0.325/0.7 share of vdd into two matched sense diodes, left the mismatch at the centre of the range 1.1 % apart between tt and ss (same deck, tt, ss and ff).

When every 40 nm device became two 20 nm devices in series, the pump bench gave 1.38 % at tt, an offset of about -1.2 % over the whole range (`signoff sim` of the pump bench on a private copy of the configuration, schematic). Four times the fins as two-high stacks, with Rslope retuned to 36k, left a slope of +2.6, +10.2 and -8.4 % per volt at tt, ss and ff and +17.7 % per volt at ss, -40 C and 0.665 V (pump bench DC deck, exploratory netlists).

## Cause

Above threshold the slope follows the sources' saturation voltage, which moves by a factor of 2.5 over the corners. Short stacks shield the source from its drain too little, and their output conductance moves with the corner. The second correction branch added the DN chain's own offset, which moves with the NMOS Vgs.

## Fix

The sources run in subthreshold, 0.14 uA a fin, as six-high stacks of 288 fins. A stack in subthreshold stays saturated with a few thermal voltages across it, so the height costs little headroom. Four-high stacks of 192 fins gave an uncompensated slope of -27.4, -26.9 and -29.7 % per volt at tt, ss and ff, and six-high stacks -18.8 % per volt at tt and -15.6 % per volt at ss, -40 C and 0.665 V (Rslope opened, same deck).

A single sense diode now returns Rslope to a voltage that moves with the DN diode, and the centre values came within 0.3 % of each other (exploratory deck, tt, ss and ff). A 32-fin sense pair, tried when the pair had 8 fins, would have halved its share of the random mismatch, but its Vgs no longer followed the DN diode. The mismatch moved to +2.9 % at the centre at tt and spread by 1.3 % over the corners (bench DC deck, tt, ss and ff). With the six-high stacks the sense pair has 24 fins a device, the same height and kind as the DN reference.

With a 48-fin sense bias, the 24-fin sense pair and Rslope = 130k, the signed mismatch stayed within -0.3 to +0.9 % over 0.20 to 0.45 V at tt, and at -40 C and 0.665 V with the tt, ss and ff models. A 332-fin DN copy put tt within +0.2 % (pump bench DC deck, exploratory netlists), and the mismatch run then gave a sigma of 1.47 % at tt. The final copy has 333 fins for the charge per cycle at ss (Charge per cycle from the integral pump's switch drive).
