# samdip_top with a 0 V source between vdd and each element that takes it, so the
# deck reads the supply current of every block. Nothing else changes. The list of
# sources goes to the file named by list, one instance a line.

/^\.subckt / || /^\.ends/ || /^\*/ || /^\+/ || NF == 0 { print; next }

{
    name = tolower($1)
    found = 0
    for (k = 2; k <= NF && $k !~ /=/ && $k != "$"; k++) {
        if ($k == "vdd") {
            $k = "vdd_" name
            found = 1
        }
    }
    print
    if (found) {
        print "Vam_" name " vdd vdd_" name " 0"
        print name > list
    }
}
