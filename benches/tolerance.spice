* Simulator tolerance by mode
* Low-noise decisions need reltol 1e-4. At 3e-4 a slow ramp at tt gave decisions that wandered over
* +-0.8 mV about the trip and pre-trim offsets moved by 1.5 mV. Fast-mode ramps tripped at the same
* point at 3e-4 as at 1e-4. The convergence record in the datasheet holds both settings.
* tolerance scales reltol here and the offset deck's maximum step, for the convergence record.
.param reltol_fast=3e-4 reltol_lownoise=1e-4 tolerance=1
.csparam run_reltol={tolerance*(lownoise > 0.5 ? reltol_lownoise : reltol_fast)}
.control
option reltol=$&run_reltol
.endc
