cascode_mirror {
    name    refused_unknown_device
    device  nokit
    w       10
    l       2
    pattern ABBA
}
