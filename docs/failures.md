# Design failures

Each entry is a design failure met while building velt: what failed, its cause and its fix.
