* cpu time of the run so far, printed as cpu_s
rusage totalcputime > cpu.txt
fopen cpu_file cpu.txt r
fread cpu_line $cpu_file cpu_length
fclose $cpu_file
strstr cpu_at "$cpu_line" "="
let cpu_from = $cpu_at + 1
strslice cpu_text "$cpu_line" $&cpu_from 20
let cpu_s = $cpu_text
echo "cpu_s = $&cpu_s"
