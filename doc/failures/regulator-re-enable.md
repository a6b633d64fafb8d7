# Regulator missed 1 % after a short disable

After the regulator had run, a disable of 200 ns emptied the trim integrator but left the start-up window's 5 pF capacitor charged, because it discharges only through its 1 MΩ resistor. On re-enable there was no pre-charge of the trim node and no start-up divider. The regulator bench at tt, with the ring's equivalent load, showed vreg at 1.3966 V 2.3 µs after re-enable against 1.4057 V at its operating point, and still 0.9 % low 12 µs after re-enable.

The same bench showed a second fault on the first start. The trim node was pre-charged to a replica set for about 60 µA of drive current, which suited a load of 1.5 to 3 mA. The ring draws about 0.2 mA from vreg (ring_load_ua in the regulator bench is 157 to 202 µA over the corners), which needs only a few microamperes. vreg rose to 1.49 V during the window and was still 1.2 % high 12 µs after enable, while the integrator pulled the trim node down.

Three changes were made to the regulator:

- An NMOS on enable_b discharges the window capacitor within about 30 ns of a disable, so every enable starts a whole window.
- The replica carries 40 µA in a device eight times the trim device, so the trim node starts at about the 5 µA that the 1:37.5 pass mirror needs for the ring.
- The replica holds the trim node for the whole window. When it was released halfway, the integrator integrated the start-up divider's extra 70 µA, and vreg stepped up by 1 % when the window ended.

The regulator bench now gives these figures on the schematic, with fast_start held 5 µs:

| Corner | Start error at release | Start settling to 1 % | Re-enable error at release | Re-enable settling to 1 % |
|---|---|---|---|---|
| tt | 0.08 % | 1.70 µs | 0.08 % | 1.14 µs |
| ss | 0.05 % | 2.50 µs | 0.05 % | 2.09 µs |
| ff | 0.07 % | 1.06 µs | 0.07 % | 1.00 µs |

Note that the window ends on a fast internal edge. A transient with a 10 ns maximum step misjudged the turn-off of the start-up divider's switches and showed a false 1.4 % step in vreg at ff, so the bench holds the step to 1 ns. If you change the ring's current, rescale the replica with it and rerun the regulator bench at every corner.
