/*
 * Licensed under the Apache License, Version 2.0 (the "License");
 * you may not use this file except in compliance with the License.
 *
 * Unless required by applicable law or agreed to in writing, software
 * distributed under the License is distributed on an "AS IS" BASIS,
 * WITHOUT WARRANTIES OR CONDITIONS OF ANY KIND, either express or implied.
 */
library ("nokit_licence") {
    delay_model : "table_lookup";
    comment : "a /* in a string is no comment";
    revision : "1.0"; /* a comment with "quotes" after a statement */
    cell ("nokit_inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
