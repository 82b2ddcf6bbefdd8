* notop: schematic of a test block whose layout generator draws no top cell
.subckt notop a vss
.ends notop
