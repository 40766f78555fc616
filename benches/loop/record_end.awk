function refuse(message) {
    print "record_end: " message > "/dev/stderr"
    refused = 1
    exit 1
}

BEGIN {
    number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
    if (stop !~ number || !(stop + 0 > 0)) refuse("stop '" stop "' is not a positive time")
}

# The whole record is read rather than its tail, because awk given no line at all
# would otherwise pass an empty record.
{ last = $1 }

END {
    if (refused) exit 1
    if (NR == 0) refuse("the record is empty")
    if (last !~ number) refuse("the last line starts with '" last "', not a time")
    if (last + 0 < 0.999 * stop) refuse("the record ends at " last " s, before " stop " s")
}
