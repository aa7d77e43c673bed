#!/usr/bin/env bash
almon_no_such_tool --version
