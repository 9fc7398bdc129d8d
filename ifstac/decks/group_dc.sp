* Ifstac check-model group table deck: @{title}
* One group of the cell's transistors (those joined by stack nodes), alone, as a
* run-time subckt; each terminal driven by a source: the table's axes swept, held
* nodes and pins at their levels.  Stack nodes inside the group find their DC value.
* The current of the source on node X is the current the group pushes into X:
* I(X) = i(VF_X).
.lib '@{corner_lib}' @{section}
@{subckt}
.options num_threads=1 @{options}
.temp @{temp}

VDUT vdut 0 @{vdd}

XGRP @{ports} @{xname}

* swept and held terminals
@{forced}

.control
set wr_singlescale
option numdgt=9
@{sweep}
.endc
.end
