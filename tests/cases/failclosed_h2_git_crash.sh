#!/bin/sh
# tests/cases/failclosed_h2_git_crash.sh - a stand-in for git that crashes: tests/test_spec.tcl
# copies it as `git` into a folder put first on PATH, so spec::released meets a git that prints
# an error and exits 128 (what a broken repository or a refused safe.directory looks like).
echo "fatal: stand-in git crashed (tests/cases/failclosed_h2_git_crash.sh)" >&2
exit 128
