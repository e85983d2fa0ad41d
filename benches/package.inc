* =============================================================================
* package.inc    Supply, ground and reference pins through their package
* =============================================================================
* Each pin is an ideal source behind 0.3 ohm and 1.5 nH, the bond wire, lead
* and board trace of a plastic package (architecture section 9.3). Mutual
* inductance between pins is left out: each pin returns its own current, so
* the shared-ground bounce that coupled pins would add is not in these
* benches. The chip's nodes are vdd, vss, vdd_d, vss_d and vref; the sources
* are named Vdd, Vdd_d and Vref so that a bench reads each pin's current.
* Each pin's lead also has 0.5 pF to the board, which gives the node between
* its resistance and inductance a capacitance of its own (failure note 2.13).

.param rpkg = 0.3
.param lpkg = 1.5n
.param cpkg = 0.5p

* analog supply and ground
Vdd      vdd_src   0        {vdd}
Rpkg_vdd vdd_src   vdd_pin  {rpkg}
Lpkg_vdd vdd_pin   vdd      {lpkg}
Cpkg_vdd vdd_pin   0        {cpkg}
Rpkg_vss 0         vss_pin  {rpkg}
Lpkg_vss vss_pin   vss      {lpkg}
Cpkg_vss vss_pin   0        {cpkg}

* the register's supply and ground
Vdd_d    vddd_src  0        {vdd}
Rpkg_vdd_d vddd_src vddd_pin {rpkg}
Lpkg_vdd_d vddd_pin vdd_d   {lpkg}
Cpkg_vdd_d vddd_pin 0       {cpkg}
Rpkg_vss_d 0       vssd_pin {rpkg}
Lpkg_vss_d vssd_pin vss_d   {lpkg}
Cpkg_vss_d vssd_pin 0       {cpkg}

* reference, returned through the analog ground
Vref     vref_src  0        {vref}
Rpkg_vref vref_src vref_pin {rpkg}
Lpkg_vref vref_pin vref     {lpkg}
Cpkg_vref vref_pin 0        {cpkg}
