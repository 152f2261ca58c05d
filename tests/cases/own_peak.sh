# Print the high-water mark of resident memory of the ngspice run that calls this script, by
# walking up from this shell to the first process named ngspice
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        grep VmHWM "/proc/$pid/status"
        exit 0
    fi
    pid=$(awk '{print $4}' "/proc/$pid/stat")
done
echo "no ngspice above this shell"
exit 1
