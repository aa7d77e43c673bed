#!/usr/bin/env bash
echo "FAIL the listed check"
almon_no_such_tool --version
