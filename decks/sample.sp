* dodrift $title
.include "$models"
$netlist
.temp $temp
.option $options
$supplies
$inputs
$loads
$instance
.control
set noaskquit
$runs
quit
.endc
.end
