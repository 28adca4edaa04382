* dodrift $title
.include "$models"
$netlists
.temp $temp
.option $options
$supplies
$sources
$capacitors
$instances
.control
set noaskquit
$control
quit
.endc
.end
