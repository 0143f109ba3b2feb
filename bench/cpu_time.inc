* CPU time of this ngspice process, read from /proc because rusage gives wall time only
shell python3 -c "import os; parent = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split()[1]; fields = open('/proc/%s/stat' % parent).read().rsplit(')', 1)[1].split(); print('ngspice CPU seconds %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')))"
