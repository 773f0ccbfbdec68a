#!/bin/sh
# Prints the CPU time (user + system) that the calling ngspice process has used so far, as
# "cpu_minutes = X" on a line of its own. A deck's .control ends with
#   shell sh $ROOT/benches/cpu_minutes.sh
# ngspice's shell runs the line through sh -c, so the ngspice process is the nearest ancestor
# named ngspice; none found is an error (exit 1), never a zero.
pid=$$
while [ "$pid" -gt 1 ]; do
  name=$(cat /proc/$pid/comm 2>/dev/null) || break
  if [ "$name" = ngspice ]; then
    # /proc/PID/stat: fields 14 and 15 after the name are utime and stime, in clock ticks
    sed 's/^.*) //' /proc/$pid/stat | awk -v hz="$(getconf CLK_TCK)" \
      '{printf "\ncpu_minutes = %.3f\n", ($12 + $13) / hz / 60}'
    exit 0
  fi
  pid=$(sed 's/^.*) //' /proc/$pid/stat | awk '{print $2}')
done
echo "cpu_minutes.sh: no ngspice process above this shell" >&2
exit 1
