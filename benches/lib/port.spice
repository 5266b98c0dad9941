* bectap whole-port bench: reference, inputs, port and tester load
* The deck defines vdda, vccd, the node voltages node0 to node3, the control pins
* and the parameter t_boot, from which the reference is on.

* Reference, off while the port is locked
IREF vdda iref PWL(0 0 {t_boot} 0 {t_boot+10n} 5u)

* Inputs through the source resistance
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Port
XDUT vdda vccd 0 in0 in1 in2 in3 pad pads iref sel0 sel1 sel2 sel3 bypass buf_en
+ selb0 selb1 selb2 selb3 pathb trim0 trim1 trim2 trim3 trim4 trim5 trim6 bectap

* Tester: 100 ohm to the probe point, then 20 pF and 1 Mohm
RPAD pad tester 100
CPAD tester 0 20p
RLOAD tester 0 1meg

* Tester's voltmeter on PADS: 100 ohm, 20 pF and 100 Mohm
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg
