#!/usr/bin/env bash
echo "FAIL the listed check"
sleep 30
exit 1
