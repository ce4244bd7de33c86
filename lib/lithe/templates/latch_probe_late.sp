* {{OUTPUT}} must have crossed {{LEVEL}} V by {{TLATE}}n for its delay to lie within
* the pushout of the relaxed run's: where it has not, the criterion has
* failed and the run ends here
let {{TAG}}_reach = {{EXTREME}}(v({{OUTPUT}}))
if {{TAG}}_reach {{CMP}} {{LEVEL}}
  delete all
{{STOPS}}
  resume
end
