#!/usr/bin/env bash
echo "FAIL the listed check"
tclsh /dev/stdin <<<"error boom"
exit 1
