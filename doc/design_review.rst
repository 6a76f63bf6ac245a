Design review
=============

The plan was reviewed before any design work, by reading the specification and the plan and by
hand calculation from the kit's model files. A second reading of the plan added case 9. Each case
below names the failing case, its severity, the fix in the design and the test or run that covers
it. The figures of cases 1 to 8 come from the review's hand calculation; those of case 9 from an
operating point of one switch at ss_cold (schematic). Cases 10 to 19 were met in simulation after
the first landing, and cases 20 to 26 came from a review of the landing that added the model,
which read the netlists, testbenches and notes and ran cases of its own. Cases 27 to 30 came
from a review of the landing that added those repairs, and case 30 was met while mending case 29.
The figures of cases 27 to 30 are from the schematic blocks with the extracted unit array unless a
row says otherwise. Rows 10 to 26 do not give the view or the run of their figures: several were
met on the schematic alone, before commit 4394b45 put the extracted array into the whole-circuit
testbenches, and the notes that the rows name give the view and, for most, the commit. Cases 12,
13, 15, 16, 19, 21 and 23 name no note. The rows named
are those of the sign-off configuration and its locked limits, and their results are in the
README, from the CI run that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A filter capacitor on VG1 is 6.6 Ohm at 2.4 GHz and shorts the PA's RF drive
       (-3.5 dB to -20 dB of gate drive per volt of source EMF).
     - blocker
     - CF sits on the inner node VF; Riso (20 kOhm) feeds VG1.
     - ``rf_isolation`` bench, project row ``rf_isolation`` (at most 0.5 dB lost at 2.4 GHz).
   * - 2
     - With VPA first, VDDA absent or IREF open, the ladder lifts every stack gate toward VPA
       (3.2 V on VG1 in a 2 us ramp, about 0.3 A in the stack).
     - blocker
     - ``gate_guard`` holds VB and VF at VSS from VPA until a current mirrored from IREF
       releases it. It also holds the replica gate G, which otherwise floats up with VPA.
     - ``powerup`` bench: VPA first with 1 ms ramps, VDDA absent, IREF open. Project rows
       ``powerup_device_voltage`` (at most 1.98 V across any two terminals of any 1.8 V
       device) and ``powerup_stack_current`` (at most 20 mA).
   * - 3
     - Settling at ss_cold misses 5 us when tau counts CF alone (0.77 us with FET1's gate, the
       RF coupling and res and cap high).
     - major
     - RF and CF sized on every capacitor of VF at res and cap high; the RF coupling sits
       behind Riso.
     - ``settling`` row at every corner.
   * - 4
     - A 2-finger replica and a 128-finger FET1 take different width-dependent threshold
       shifts (+3.2% full scale at ss_cold, low range).
     - major
     - FET1, FET2 and FET3 are each 64 separate instances of the replica's unit.
     - ``fs_low`` and ``fs_high`` rows at every corner.
   * - 5
     - The level shift has no window: MC is short of saturation at ff_hot code 1 and X reaches
       the PMOS cascode's dropout at ss_cold code 63.
     - major
     - Follower in its own p-well with its body on its source; wide-swing PMOS output cascode.
     - ``linearity`` bench prints the least VDS - VDSAT of MC and of the PMOS output cascode
       over every code; project rows ``cascode_margin`` and ``output_cascode_margin``
       (at least 50 mV).
   * - 6
     - At code 0 no current enters X, both loops open and X falls to VSS; a low-code start-up
       then waits for 2 uA to charge X (13 us at ss_cold, low range code 2).
     - major
     - One-way floor on X in ``replica``, off at code 1 and above; buffer linear down to
       0.1 V. A keep-alive of about 75 nA into the range mirror input keeps its diodes near
       conduction at code 0.
     - ``startup`` row (low range code 2 and high range code 63, both supply orders);
       ``stability`` prints the code-0 state of each loop.
   * - 7
     - With r2 = 0.39 the top FET takes r3 of the VGS spread (+19.5% to +22% at ss_cold).
     - major
     - Twelve equal ladder units from VB: r2 = 5/12 (0.417) and r3 = 10/12 (0.833). The top FET's
       share is then centred between ss_cold at 16 mA and ff_hot at 4 mA.
     - ``stack_vds`` row at every corner.
   * - 8
     - The 1 pF of the testbench's IREF node lets VDDA ripple modulate the reference
       (25 dB rejection on the DAC path alone).
     - minor
     - 12.4 pF of MIM from the unit gates and from the cascode gates to VDDA, behind
       gate filter resistors.
     - ``ripple_low`` and ``ripple_high`` rows, worst at ff_hot.
   * - 9
     - A pfet_01v8 steering switch cannot drop only 0.05 V: with OUT at 0.8 V its source must
       rise to 1.08 V at ss_cold (1.01 V at ten times the width), which leaves too little of
       1.62 V for the unit and its cascode.
     - major
     - Steering switches are pfet_01v8_lvt (source at 0.88 V in the same case); the units and
       cascodes are lvt as well.
     - ``linearity`` prints the least VDS - VDSAT of a unit and its cascode at full scale, read
       from a copy on the drawn array's gate lines held at the MSB group's output;
       project row ``array_margin`` (at least 50 mV) at every corner.
   * - 10
     - With each stacked FET as 64 separate instances, five operating points of the stability
       testbench at ss_cold fell back to a transient operating point and the run passed 30
       minutes. The floor mirror gate P in the replica had no DC path (18 GOhm) while the floor
       was off.
     - major
     - Each stacked FET is one kit device with m = 64 and mult = 64; a 34 nA copy of IFL holds P
       at VPA. Direct Newton still fails from ngspice's own start, as it does for one cascoded
       array unit into a resistor, so gmin stepping stays the path (note on operating points).
     - ``stability`` prints ``fallback_points``, zero at every corner in the stability runs of
       commit 75af58e; linearity at tt with 30 samples on both stacks (note on the stack as one
       device).
   * - 11
     - The stability sweep reads each margin from 6 points a decade, which could hide a
       narrow dip.
     - minor
     - None needed: at the worst code of each loop at each corner 40 points a decade move the
       margin by at most 0.20 degree.
     - ``make stability-density`` at commit 75af58e (note on loop margin density).
   * - 12
     - The buffer's no-bias pull-up was three long PMOS in series, whose inner nodes floated to
       -1.3 V at ff_hot with VDDA absent or IREF open.
     - minor
     - One w=0.42 l=20 device.
     - ``powerup`` bench and the buffer block testbenches at every corner, commit ba0ab32.
   * - 13
     - The power-up device voltage printed 1.98001 V at ff_hot, 10 uV over: trapezoidal ringing
       on the decoder's stacked nodes and the linear ramp's corner ringing the 1 nH feed.
     - minor
     - Raised-cosine supply ramps and gear integration in the power-up testbench; the rig is
       unchanged.
     - ``powerup_device_voltage`` row, 1.9799997 V at ff_hot in the runs of commit dd39c65.
   * - 14
     - Start-up took 8.83 us of 10 us at ss_cold, set by the bias chain (array gates, AB, the
       range mirror's cascode biases and IPC).
     - minor
     - lvt bias mains, 4 uA NMOS and 16 uA PMOS cascode biases, IPC and IFL cascodes from a
       filtered VDDA, a 20 uA floor.
     - ``startup`` row, 7.48 us at ss_cold in the runs of commit d95e1eb (note on the start-up
       bias chain). On the extracted array it is 7.70 us (CI run of ebc62ba), so the aim of
       7.5 us holds on the schematic only.
   * - 15
     - The INL rows miss in some mismatch samples (1.23 and 1.62 LSB at ss_cold in the CI run of
       0207605): a random gate-voltage offset of 6.5 mV sigma between the one-unit replica MR
       and FET1, which weighs most at low codes.
     - minor (stretch rows)
     - None: a replica of two units needs about 0.72 mA of bias current, over the 0.7 mA row,
       and a three-finger replica would cut the worst INL by only a fifth.
     - ``make inl-cause`` prints stack current against 64 times the replica current code by
       code (commit 7a622c9); the stretch rows ``inl_low`` and ``inl_high``.
   * - 16
     - The PA's 2.4 GHz current on VPA reached G through the buffer's input-pair capacitance and
       was rectified by MR: VG1 fell 28 mV at tt under 0 dBm of drive, and VB 0.2 V at ss_cold.
     - major
     - The buffer runs from VPA through 1 kOhm and 10 pF, with its pair's bodies on the filtered
       node.
     - ``drive`` bench, project row ``drive_bias_shift`` (at most 5 mV), 0.24 to 1.52 mV in the
       runs of commit 01106a0 (schematic).
   * - 17
     - On the drawn array, VDDA rang at 2.1 GHz with a Q near 30 after every decoder edge (4.5
       pF of n-well on the 1 nH feed), and the linearity run grew from 15 s to over 100 s.
     - minor
     - ``supply_decap``: 10 pF MIM in series with 10 Ohm of poly from VDDA to VSS.
     - ``linearity`` run time and every whole-circuit row on the extracted array, commit
       204dad1 (note on VDDA ringing).
   * - 18
     - On the drawn array the stability testbench took 790 s at ss_cold, where dynamic gmin
       stepping fails and each of its 512 operating points takes about 2,700 iterations; one
       ngspice run may take 10 minutes.
     - minor
     - The testbench runs its two ranges as two ngspice processes side by side. A cascode-bias
       mirror in lvt devices was tried and not kept: the whole sweep still failed dynamic gmin
       stepping at most points, and the replica loop kept 4 degrees of margin at code 0.
     - ``stability`` rows; 7.2 minutes for the longest range in the CI run of ebc62ba (note on
       operating points).
   * - 19
     - The model's first stack law was one straight line over both ranges. Under mismatch it
       crossed zero above the low range's code-0 current in 8, 10 and 4 of 30 samples (tt,
       ss_cold, ff_hot), so the model held the stack at zero there and its records showed
       low-range DNL failures of 1 LSB at code 1 that the transistors do not have.
     - minor (records)
     - A stack line for each range, the low one fitted to the low range's own currents; the
       records draw joint parameter sets, which keep the correlation of ratio and offset.
     - ``model_agreement`` row; ``make records`` (model records).
   * - 20
     - The stack testbench modelled the choke's 2.4 GHz loss (8.04 Ohm) as DC resistance, and
       the ladder was centred on that drop. With 0.2 Ohm, as an off-chip choke has, FET3 took
       1.244 V at ss_cold and 16 mA, 24.4 % over VPA/3.
     - major
     - The choke is 8 nH with its DC resistance in series and 1810 Ohm (Q = 15) across it. The
       ladder has twenty-four units with T2 at 10/24 and T3 at 21/24. The IP supports 0.2 to
       8 Ohm of choke resistance, and FET3 at ff_hot reaches 20 % near 10.9 Ohm.
     - ``stack`` bench at 0.2 and 8 Ohm in one run, row ``stack_vds`` at every corner (note on
       the choke's DC resistance).
   * - 21
     - MC and the level-shift follower sit in isolated p-wells, but no deep n-well was planned
       or simulated. A tie on VPA would couple the PA's 2.4 GHz ripple into D and SF.
     - major
     - The deep n-well is tied to VPA through 100 kOhm and 1 pF inside the replica. Its
       junctions (kit diodes pw2dn and ps2dn, areas from the planned wells) sit in
       ``replica_wells`` beside the wire loads, on ports D, SF and DNW. The pw2dn model's
       series resistance, divided by a real well area, drew 0.31 uA of numerical current from
       D, so each well bottom is entered as sidewall.
     - ``dnw_junction`` block testbench (units); ``stability`` and drive rows with the junctions
       in (notes on the replica's deep n-well and on the well diode's series resistance).
   * - 22
     - The drive row ran 0 dBm in the high range only. At +3 dBm in the low range at ss_cold,
       VG1 read +5.9 mV with a 10 ps step. The average across Riso changed sign at 5 ps and
       halved again at 2.5 ps, so it was the integrator's charge error on the swinging gate,
       not a block. G and VB moved by less than 1.5 mV.
     - major
     - Two testbenches, one a range, at +3 dBm with a 5 ps step and KLU. They judge VB's
       average, which sets VG1's average through the filter and Riso, and print VG1's average
       and the average across Riso beside it.
     - Rows ``drive_bias_shift_low`` and ``drive_bias_shift_high`` at every corner;
       ``make drive-record`` for 0 and +3 dBm and a later window (note on the drive step
       error).
   * - 23
     - With IREF alive and 1 us supply ramps, the range mirror's cascode-bias node nb rose to
       3.1 V at tt, because the long triode device below the bias diode draws its channel
       charge from a node of a few femtofarads.
     - major
     - 0.5 pF MIM on nb. It then peaks at its static 0.23 V.
     - ``powerup`` bench with IREF alive and 1 us and 1 ms ramps at VPA 3.6 V, rows
       ``powerup_device_voltage`` and ``powerup_pa_device_voltage``.
   * - 24
     - In the same fast power-up, and in the start-up testbench's VPA-first case, the range
       mirror drove X toward VPA before the replica loop lifted G. MC took 2.53 V at ss_cold
       (2.52 V in the start-up case at the corner's own supplies), which nothing measured.
     - major
     - A thick-oxide cascode XMT (nfet_g5v0d10v5, body on VSS) between X and MC, its gate on VPA
       through 200 kOhm and 1 pF, holds MC's drain at least 1.4 V under VPA. MC now sees at most
       1.53 V. It lowers MC's VDS at ss_cold and raises the stack current there by 1.35 % (function
       0.80 to 2.15 % of full scale). A clamp from X to D was not used, because the thick-oxide
       threshold spans 0.6 to 1.2 V over the corners and leaves no window between the normal
       X - D of up to 1.5 V and 1.98 V.
     - Rows ``powerup_pa_device_voltage`` and ``startup_pa_device_voltage`` (note on power-up
       with fast ramps).
   * - 25
     - The staircase reads each code after 1.5 us, about three filter time constants at
       ss_cold.
     - minor
     - Measured over the 30 samples at each corner with four times the dwell. CI's read puts
       the worst |DNL| up to 0.03 LSB high, the worst |INL| up to 0.07 LSB low and full scale up
       to 0.16 % low. The dwell stays, and these are stated beside the rows.
     - ``make dwell`` (note on the staircase dwell).
   * - 26
     - On another machine CI took 26.3 min on 8 cores and 105.7 min on two, where the
       stability command at ss_cold came within 40 s of its 30-minute limit.
     - minor
     - The stability testbench seeds each code's operating point with nodesets from a
       transient staircase, so Newton converges without gmin stepping (27.8 to 5 CPU-min at
       ss_cold, margins equal within 0.001 degree). The linearity testbench runs on KLU.
     - README's CI times and cost table (note on operating points).
   * - 27
     - CI on two cores took 75.5 min on this machine and 93.8 min on another, against 45, which
       left no room for the enable mode, the drawn gate drive and the macro. The staircase's
       1 ns code edges set most of its cost, and the stability testbench loaded the whole
       circuit anew for each of its 128 codes a corner.
     - major (process)
     - The staircase is one shared file with 50 ns code edges (linearity, the stability
       testbench's seed run, the model testbench and the INL record). The stability testbench
       runs every code of a range in one ngspice process and resets its nodesets for each code,
       with every margin equal to 2e-7 degree. Over the 30 samples and the nominal run at each
       corner the worst |DNL| moved by at most 0.004 LSB and each sample's by at most 0.013 LSB,
       and full scale and its spread by under 0.01 %. Linearity fell from 52.9 to 36.5 and
       stability from 13.6 to 8.2 CPU minutes. No lever was found in the drive testbenches, which
       step 80,000 times at 10 ps with 3.2 Newton iterations a step: a looser tolerance, gear
       integration, device bypass and dropping the code drivers each cost more or saved under
       10 %. The clean-clone CI of 7bccfda took 18.1 min on 8 cores and 67.0 min on
       two, against 12 and 35: missed, and listed in signoff/pending.
     - README's CI times and cost table (note on the CI cost).
   * - 28
     - The crossings record dated from before the thick cascode, the ladder of twenty-four units
       and the well junctions, paired slow with cold and fast with hot only, and left out the
       power-up and stability testbenches. At ff, -40 C, VDDA 1.98 V and VPA 3.6 V the row
       ``powerup_device_voltage`` read 1.98052 V.
     - minor
     - ``make crossings`` now adds fast devices at -40 C at both supply ends and slow devices
       at 85 C at both supply ends, and runs the power-up and stability testbenches there too.
       Of 135 results at nine crossings two missed, both in that row: a floating node inside a
       kit cell of the decoder stands 0.5 mV (ff, -40 C, 1.98 V) and 6.7 mV (ss, 85 C, 1.98 V)
       above VDDA. Both are listed, not mended.
     - ``make crossings`` (doc/crossings.md, note on the crossings).
   * - 29
     - Under XMT, whose gate sat on filtered VPA, X stayed at G + 1.27 V at ff_hot, under FET2's
       drain, so XMT ran in triode. MC took 0.70 to 0.79 V of VDS against FET2's 1.28 to 1.34 V,
       D sat 32 to 36 mV under FET1's drain, and ``function`` read 5.94 % of full scale at ff_hot.
     - minor (margin)
     - XMT stands in for FET3. Its gate is on tap T3 through 50 kOhm and 4 pF, its body on its
       source in a p-well of its own, w=160 in sixteen fingers, so MC's drain is T3 less one VGS,
       where FET2's drain sits. The level-shift sink is drawn from VPA in two branches, so X stays
       0.62 to 0.89 V under VPA. A first version with one branch left X 0.45 V under VPA at
       ss_cold, where the drive swings VPA by about 0.5 V, and ``drive_bias_shift_high`` read
       5.54 mV. ``function`` now reads 2.55 / 1.88 / 3.19 % at tt / ss_cold / ff_hot; bias current
       rose from 0.463 to 0.563 mA at tt.
     - ``function``, drive, ``powerup`` and ``startup`` rows at every corner (note on the
       replica's drain).
   * - 30
     - With case 29's replica and 1 ms supply ramps, the buffer's output oscillates near 10 MHz
       at every corner and in both supply orders, with VPA below about 2.3 V or VDDA ramping with
       VPA up. No row misses.
     - major
     - Open. A larger follower bypass did not change it. The enable mode, which reworks what the
       guard holds while a supply is low, takes it up.
     - ``powerup`` testbench at ss_cold, its CPU time, design of 4bf3a36 (note on the
       oscillation while a supply ramps).

Near misses that the review left in the budgets: DNL at code 1 from the replica and buffer
offsets, |INL| near 0.5 LSB (the INL rows are stretch rows), and the replica loop's margin, which
rests on the follower pole.
