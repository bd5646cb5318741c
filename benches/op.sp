ridgeline-amp saturation margin of every biased MOS, codes 01 to 11
.include ../netlist/ridgeline_da.spice
.include fixture.inc

Rsource in 0 50
Cblock out load 10n
Rload load 0 50

* meas/op.tcl reads the device tables; an extracted core renumbers its
* devices, so the tables are printed whole and judged by their voltages
.control
foreach code 01 10 11
  if $code = 01
    alterparam tr1 = 0
    alterparam tr0 = 1
  end
  if $code = 10
    alterparam tr1 = 1
    alterparam tr0 = 0
  end
  if $code = 11
    alterparam tr1 = 1
    alterparam tr0 = 1
  end
  reset
  op
  echo trim code $code
  show n : vds vdss vgs ids w l
end
.endc
.end
