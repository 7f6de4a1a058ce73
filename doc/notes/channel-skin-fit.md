# Channel: four skin branches leave the ladder short of the loss

## Cause
The skin impedance of each trace is fitted by a resistor in series with parallel R-L sections
whose corners are spread logarithmically from 30 MHz to 160 GHz. With four corners (and one of
them dropped by the non-negative fit) the fitted resistance was up to 8 % low around 1 to 5 GHz,
and the ladder lost 5.88 dB at 10 GHz where the lines lose 6.00 dB.

## Fix
Six corners, of which five are kept, hold the fit within about 1.3 % from DC to 80 GHz. The ladder
then loses 6.005 dB.

## Run
`channel/generate.py --check`, and the `channel` bench at tt: `loss_db` = 6.0051.
