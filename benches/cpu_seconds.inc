* CPU seconds of this ngspice run, user and system, from /proc
* ngspice expands $$ to its own process ID. Its command parser drops commas, braces and some
* spaces, so the sum is made with cut, expr and sed alone.
.control
shell cut -d" " -f14-15 /proc/$$/stat | tr " " : | sed s/:/:+:/ | tr : " " | xargs expr | xargs -I T expr T / 100 | sed s/^/cpu_s=/
.endc
