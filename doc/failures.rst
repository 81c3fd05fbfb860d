Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that was kept.

