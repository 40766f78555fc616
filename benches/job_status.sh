# Background jobs that write their exit status to a file. bash forgets the status of
# a reaped child once a later child of the same shell is given its pid, and wait then
# reports no such child. CI forks enough processes to wrap pid_max (32768 here)
# during a loop bench, so a long job's status is read from its file whenever wait no
# longer knows the pid.

# Starts the command in the background, in a process group of its own, so that
# kill -- -$! stops it with its children. The caller takes the pid from $!.
job_start() {
    local file=$1
    shift
    rm -f "$file"
    setsid bash -c '"${@:2}"; echo "$?" > "$1"' job "$file" "$@" &
}

job_status() {
    local pid=$1 file=$2 status
    wait "$pid" 2> /dev/null
    status=$(cat "$file" 2> /dev/null) || return 127
    [[ $status =~ ^[0-9]+$ ]] || return 127
    return "$status"
}
