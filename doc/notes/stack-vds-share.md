# Top FET's share of VDS at ss_cold

With r2 = 0.40 and r3 = 0.80 (five equal ladder units) the stack testbench (schematic, `signoff sim signoff/stack_bias.toml
stack --corner ss_cold`) gave the top FET
1.19 to 1.21 V of the 3.0 V supply at ss_cold, 20.7% above one third (limit 20%); FET1 and FET2
sat 12 to 17% low. Their VDS is r2 (VPA - VGS), and VGS is largest at ss_cold.

Fix: twelve equal units, five from VB to T2, five more to T3 and two to VPA, so r2 = 5/12 and
r3 = 10/12. The worst share is now 13.8% at ss_cold and 7.2% at ff_hot (schematic, the CI run of
de4f6a8).

The ladder has since moved to twenty-four units with r3 = 21/24, once the choke's DC resistance was
modelled apart from its RF loss (see the note on the PA choke's DC resistance).
