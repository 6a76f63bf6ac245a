# Unit array layout: failures met

Each was seen while drawing the unit array or putting its extraction back into the whole
circuit, at commit 4394b45.

- The first draw failed DRC in three places. Two abutted MIM columns put one column's top plate
  0.395 um from the other column's bottom-plate strip in metal 4, under the 0.4 um spacing of
  wide metal 4. The columns now stand 0.2 um apart, and a metal 3 fill joins their bottom
  plates. The G and C routes missed the top-plate contact strip, which lies 0.73 um left of the
  generator cell's origin, and left a metal 4 sliver. They now land on the strip. The metal 2
  wires at the resistor pads ended 0.01 um past their via1, and now run 0.2 um past it.
- The linearity testbench read the margins of the MSB unit from the schematic devices XU7S and
  XU7C. Extraction renumbers the drawn devices, so on the extracted array the run stopped with
  "no such vector". The testbench now reads them from one unit copied into the deck, whose gates
  sit on the array's gate lines and whose output a VCVS holds at the MSB group's output. On the
  schematic the margin is the same 157.42 mV at tt as before (linearity testbench, tt, nominal).
- Transient runs on the extracted array are slow. After every code edge VDDA rings at about
  2.1 GHz, since the testbench's 1 nH supply feed meets the 4.5 pF of n-well and wiring
  capacitance that extraction puts on VDDA. In one-off ngspice runs of the low-range half of the
  linearity deck at tt (extracted cells edited by hand, outside the repository), the staircase
  took 19,575 time points and 49.1 s, against 6,544 and 6.9 s on the schematic. Without the
  extracted capacitors it took 6,533 points and 18.0 s, without the 56 dummy units 38.7 s, and
  with gear integration 10,339 points and 27.2 s (5,738 points and 6.4 s on the schematic).
  Lowering only the VDDA capacitance to 0.5 pF left 18,027 points, so the ring itself, not its
  frequency, sets the cost. Nothing is changed for this yet.
