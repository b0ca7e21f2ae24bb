# Design failures

Each failure met while designing hokdet: what failed, its cause, and its fix. Newest last.

