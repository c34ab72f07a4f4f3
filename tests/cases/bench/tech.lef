VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
LAYER Metal1
  TYPE ROUTING ;
  WIDTH 0.16 ;
  RESISTANCE RPERSQ 0.135 ;
  CAPACITANCE CPERSQDIST 3.5E-05 ;
  EDGECAPACITANCE 4.0E-05 ;
END Metal1
LAYER Metal2
  TYPE ROUTING ;
  PITCH 0.48 ;
  WIDTH 0.20 ;
  MAXWIDTH 30 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.21 0.21
  WIDTH 0.39 0.21 0.24 ;
  RESISTANCE RPERSQ 0.12 ;
  CAPACITANCE CPERSQDIST 2.0E-05 ;
  EDGECAPACITANCE 4.0E-05 ;
END Metal2
LAYER Via2
  TYPE CUT ;
  WIDTH 0.19 ;
  RESISTANCE 25 ;
END Via2
LAYER Metal3
  TYPE ROUTING ;
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.10 ;
  CAPACITANCE CPERSQDIST 1.0E-05 ;
  EDGECAPACITANCE 5.0E-05 ;
END Metal3
