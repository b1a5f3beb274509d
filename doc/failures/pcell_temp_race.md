# Layout build lost a kit PCell when two blocks were drawn at once

A CI run of the three drawn blocks failed in pa_core's planted-fault check: its layout build stopped after 4 s
with make's error and no layout fault to judge. The three blocks' sign-off runs went side by side, and each fault
build draws every block, so several PCell processes ran at once.

The kit's PCell library preprocesses some of its device modules when it is imported. It writes each one to the
temporary folder under a fixed name (for example `ptap1_code_pre.py`), loads it and deletes it. Two processes that
import the library at the same moment write and delete the same file, and the one that comes second stops with
`FileNotFoundError`. Forty PCell calls eight at a time lost four of them this way.

Fix: the PCell process in `layout/kit.py` points Python's temporary folder at a folder of its own before it imports
the library, and removes it at the end. Sixty-four calls eight at a time then all succeeded. CI also runs the
blocks' configurations before the amplifier's, side by side with each other only.
