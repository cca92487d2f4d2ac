puts "header = $env(SIGNOFF_HEADER)"
foreach n [lsort [array names env SIGNOFF*]] {puts stderr "$n=$env($n)"}
exit 1
